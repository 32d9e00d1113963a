"""fusee-clock: the trim search and the transistor windows it measures (the model proper is not built yet)."""
