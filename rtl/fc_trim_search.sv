// Nearest-code trim search of the oscillator, counted against the reference clock.
module fc_trim_search #(
    parameter int SETTLE  = 16,  // reference cycles for the oscillator to settle before a window
    parameter int TIMEOUT = 64   // reference cycles allowed for each phase of the handshake
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc_clk,
    input  logic [15:0] target,
    input  logic [15:0] window,
    output logic [5:0]  code,
    output logic        done,
    output logic        error
);

    localparam logic [15:0] SETTLE_LAST  = 16'(SETTLE - 1);
    localparam logic [15:0] TIMEOUT_LAST = 16'(TIMEOUT - 1);
    localparam logic [15:0] IDLE_LAST    = 16'(SETTLE + TIMEOUT - 1);
    localparam logic [15:0] WINDOW_MIN   = 16'd2;
    localparam logic [15:0] RESOLUTION   = 16'd10;  // counts a step must reach to be trusted

    if (SETTLE < 1 || TIMEOUT < 6 || SETTLE + TIMEOUT > 65536) begin : parameter_range
        $error("SETTLE must be at least 1, TIMEOUT at least 6, and their sum at most 65536");
    end

    localparam logic [2:0] IDLE       = 3'd0;
    localparam logic [2:0] SETTLING   = 3'd1;
    localparam logic [2:0] GATE_OPEN  = 3'd2;
    localparam logic [2:0] WAIT_SEEN  = 3'd3;
    localparam logic [2:0] WAIT_CLEAR = 3'd4;
    localparam logic [2:0] COMPARE    = 3'd5;
    localparam logic [2:0] DECIDE     = 3'd6;

    function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
        distance = a >= b ? a - b : b - a;
    endfunction

    // RESET SYNCHRONISERS
    // Both domains enter reset at once; the osc side leaves it on its own second edge, so it
    // stays in reset while the oscillator has no edges.
    logic [1:0] ref_reset;
    logic [1:0] osc_reset;
    logic       ref_rst_n;
    logic       osc_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset <= 2'b00;
        else        ref_reset <= {ref_reset[0], 1'b1};

    always_ff @(posedge osc_clk or negedge rst_n)
        if (!rst_n) osc_reset <= 2'b00;
        else        osc_reset <= {osc_reset[0], 1'b1};

    assign ref_rst_n = ref_reset[1];
    assign osc_rst_n = osc_reset[1];

    // START
    // A start in the two cycles while the synchroniser still holds the sequence is kept here,
    // and the sequence takes it on its first cycle out of reset.
    logic start_held;
    logic begin_search;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)              start_held <= 1'b0;
        else if (ref_reset[1])   start_held <= 1'b0;
        else if (start)          start_held <= 1'b1;

    assign begin_search = start || start_held;

    // OSCILLATOR COUNTER
    // gate_seen is the acknowledge. It rises and falls three osc edges after the gate, so the
    // count spans the gate's own length. The last increment is on the edge where it falls,
    // and the count then stays still until the next gate.
    logic        gate;
    logic [1:0]  gate_sync;
    logic        gate_seen;
    logic [15:0] osc_count;

    always_ff @(posedge osc_clk or negedge osc_rst_n)
        if (!osc_rst_n) begin
            gate_sync <= 2'b00;
            gate_seen <= 1'b0;
            osc_count <= 16'd0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            gate_seen <= gate_sync[1];
            if (gate_sync[1] && !gate_seen)
                osc_count <= 16'd0;
            else if (gate_seen && osc_count != 16'hffff)
                osc_count <= osc_count + 16'd1;
        end

    // ACKNOWLEDGE SYNCHRONISER
    logic [1:0] ack_sync;
    logic       ack;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) ack_sync <= 2'b00;
        else            ack_sync <= {ack_sync[0], gate_seen};

    assign ack = ack_sync[1];

    // OSCILLATOR OUT OF RESET
    // The osc side leaves reset on its own second edge, which a slow clock can give after the
    // settle interval. A gate opened before then would be seen late and its count would fall
    // short, so the first gate waits for this.
    logic [1:0] ready_sync;
    logic       osc_ready;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) ready_sync <= 2'b00;
        else            ready_sync <= {ready_sync[0], osc_reset[1]};

    assign osc_ready = ready_sync[1];

    // SEARCH STATE
    logic [2:0]  state;
    logic [15:0] timer;
    logic [2:0]  bit_index;
    logic        seventh;           // the window on code 0, after no bit was kept
    logic        restart;           // a start came while a window's handshake was under way
    logic [5:0]  kept;
    logic [15:0] target_q;
    logic [15:0] window_q;
    logic [15:0] count_q;           // the count of the last window, in the clk_ref domain
    logic [15:0] count_kept;        // count(code)
    logic [15:0] count_kept_prior;  // count(62) when code ends at 63
    logic [15:0] count_dropped;     // count(code + 1)

    logic       settled;
    logic       measured;
    logic       over;
    logic       timed_out;
    logic       too_short;
    logic [5:0] trial_bit;
    logic [5:0] kept_next;

    assign settled   = state == SETTLING && timer >= SETTLE_LAST && !ack && osc_ready;
    assign measured  = state == WAIT_CLEAR && !ack;
    assign over      = count_q > target_q;
    assign trial_bit = 6'd1 << bit_index;
    assign kept_next = seventh || over ? kept : kept | trial_bit;
    assign timed_out = (state == SETTLING   && (ack || !osc_ready) && timer >= IDLE_LAST)
                    || (state == WAIT_SEEN  && !ack && timer >= TIMEOUT_LAST)
                    || (state == WAIT_CLEAR &&  ack && timer >= TIMEOUT_LAST);
    assign too_short = settled && window_q < WINDOW_MIN;

    // NEAREST OF CODE AND CODE + 1
    logic        top;
    logic [15:0] miss_kept;
    logic [15:0] miss_dropped;
    logic [15:0] lsb;
    logic        pick_dropped;

    assign top          = &kept;
    assign miss_kept    = distance(count_kept, target_q);
    assign miss_dropped = distance(count_dropped, target_q);
    assign lsb          = top ? distance(count_kept, count_kept_prior)
                              : distance(count_dropped, count_kept);
    assign pick_dropped = !top && miss_dropped < miss_kept;

    // SEQUENCE
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state            <= IDLE;
            timer            <= 16'd0;
            bit_index        <= 3'd0;
            seventh          <= 1'b0;
            restart          <= 1'b0;
            kept             <= 6'd0;
            target_q         <= 16'd0;
            window_q         <= 16'd0;
            count_q          <= 16'd0;
            count_kept       <= 16'd0;
            count_kept_prior <= 16'd0;
            count_dropped    <= 16'd0;
            gate             <= 1'b0;
            code             <= 6'd0;
            done             <= 1'b0;
            error            <= 1'b0;
        end else if (begin_search) begin
            target_q  <= target;
            window_q  <= window;
            kept      <= 6'd0;
            bit_index <= 3'd5;
            seventh   <= 1'b0;
            code      <= 6'b100000;
            done      <= 1'b0;
            error     <= 1'b0;
            // A window under way finishes its handshake before the new search opens a gate,
            // so no late acknowledge lands in the new search. Its gate then stays open until
            // the acknowledge, since its count is discarded and a short gate could be missed.
            case (state)
                GATE_OPEN: begin
                    state   <= WAIT_SEEN;
                    timer   <= 16'd0;
                    restart <= 1'b1;
                end
                WAIT_SEEN, WAIT_CLEAR: restart <= 1'b1;
                default: begin
                    state   <= SETTLING;
                    timer   <= 16'd0;
                    restart <= 1'b0;
                end
            endcase
        end else if (timed_out || too_short) begin
            state   <= IDLE;
            restart <= 1'b0;
            gate    <= 1'b0;
            code    <= kept;
            done    <= 1'b1;
            error   <= 1'b1;
        end else begin
            case (state)
                SETTLING:
                    if (settled) begin
                        state <= GATE_OPEN;
                        timer <= 16'd0;
                        gate  <= 1'b1;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                // The gate is open for exactly the window. An oscillator too slow to see it
                // gives no acknowledge, and the wait for it times out.
                GATE_OPEN:
                    if ({1'b0, timer} + 17'd1 >= {1'b0, window_q}) begin
                        state <= ack ? WAIT_CLEAR : WAIT_SEEN;
                        timer <= 16'd0;
                        gate  <= 1'b0;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                WAIT_SEEN:
                    if (ack) begin
                        state <= WAIT_CLEAR;
                        timer <= 16'd0;
                        gate  <= 1'b0;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                // count_q takes the count here, where it has been still since gate_seen fell.
                // It is the only register that reads osc_count, and every comparison reads it.
                WAIT_CLEAR:
                    if (measured) begin
                        state   <= restart ? SETTLING : COMPARE;
                        timer   <= 16'd0;
                        restart <= 1'b0;
                        count_q <= osc_count;
                    end else begin
                        timer <= timer + 16'd1;
                    end
                COMPARE: begin
                    if (seventh || !over) begin
                        count_kept       <= count_q;
                        count_kept_prior <= count_kept;
                    end else begin
                        count_dropped <= count_q;
                    end
                    kept <= kept_next;
                    if (seventh || (bit_index == 3'd0 && kept_next != 6'd0)) begin
                        state <= DECIDE;
                    end else if (bit_index == 3'd0) begin
                        state   <= SETTLING;
                        seventh <= 1'b1;
                        code    <= 6'd0;
                    end else begin
                        state     <= SETTLING;
                        bit_index <= bit_index - 3'd1;
                        code      <= kept_next | (trial_bit >> 1);
                    end
                end
                // A step under RESOLUTION counts leaves a count worth more than a tenth of a
                // step, so the result is not trusted.
                DECIDE: begin
                    state <= IDLE;
                    code  <= pick_dropped ? kept + 6'd1 : kept;
                    error <= (pick_dropped ? miss_dropped : miss_kept) > lsb || lsb < RESOLUTION;
                    done  <= 1'b1;
                end
                default: ;
            endcase
        end

endmodule
