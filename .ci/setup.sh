#!/usr/bin/env bash
# Installs what the project uses beyond the machine's EDA tools (signoff, ngspice with the
# IHP kit, KLayout): make from Debian, and the Python packages the benches, the plots and
# the tests import.
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make >/dev/null
python3 -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest
