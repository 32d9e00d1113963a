// Reset testbench of fc_trim_search: no unknown output at any reference edge after a reset.
`timescale 1ns / 1fs
module fc_trim_search_reset_tb #(
    parameter int SETTLE  = 16,
    parameter int TIMEOUT = 64
);

    localparam int  PHASES      = 400;
    localparam int  REPORTED    = 10;     // unknown samples printed in full
    localparam real REF_HALF_NS = 125.0;  // 4 MHz

    localparam int STOPPED_LOW  = 0;
    localparam int STOPPED_HIGH = 1;
    localparam int RUNNING      = 2;
    localparam int UNKNOWN      = 3;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        start;
    logic        osc_clk;
    logic [15:0] target;
    logic [15:0] window;
    logic [5:0]  code;
    logic        done;
    logic        error;

    fc_trim_search #(.SETTLE(SETTLE), .TIMEOUT(TIMEOUT)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
        .target(target), .window(window), .code(code), .done(done), .error(error)
    );

    always #(REF_HALF_NS) clk_ref = ~clk_ref;

    // OSCILLATOR
    integer osc_mode = UNKNOWN;
    real    osc_half_ns = 15.0;

    initial forever begin
        if (osc_mode == RUNNING) begin
            #(osc_half_ns) osc_clk = osc_clk === 1'b1 ? 1'b0 : 1'b1;
        end else begin
            osc_clk = osc_mode == UNKNOWN ? 1'bx : osc_mode[0];
            @(osc_mode);
        end
    end

    // OUTPUT CHECK
    logic   armed = 1'b0;
    integer checks = 0;
    integer unknowns = 0;

    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so the check
    // reduces the outputs instead: an x or z anywhere makes the reduction x.
    always @(clk_ref)
        if (armed) begin
            checks = checks + 1;
            if ((^{code, done, error}) === 1'bx) begin
                unknowns = unknowns + 1;
                if (unknowns <= REPORTED)
                    $display("unknown at %0.3f ns: code %b done %b error %b, rst_n %b, osc %0d",
                             $realtime, code, done, error, rst_n, osc_mode);
            end
        end

    // STIMULUS
    integer seed = 17;
    integer length;
    integer choice;

    initial begin
        // Inputs and the oscillator are unknown until the first reset has been released.
        #1000.3 rst_n = 1'b0;
        armed = 1'b1;
        repeat (3) @(negedge clk_ref);
        #7.1 rst_n = 1'b1;

        for (int phase = 0; phase < PHASES; phase++) begin
            @(negedge clk_ref);
            choice = $unsigned($random(seed)) % 8;
            osc_mode = choice < 5 ? RUNNING : choice < 7 ? STOPPED_LOW : STOPPED_HIGH;
            choice = $unsigned($random(seed)) % 8;
            osc_half_ns = choice < 6 ? 8.0 + ($unsigned($random(seed)) % 2200) / 100.0
                                     : 100.0 + ($unsigned($random(seed)) % 3000);
            target = 16'($random(seed));
            choice = $unsigned($random(seed)) % 4;
            window = choice == 0 ? 16'($unsigned($random(seed)) % 3)
                                 : 16'(1 + $unsigned($random(seed)) % 64);
            start  = 1'b0;

            // reset: none, aligned to the reference clock, or at an arbitrary time
            choice = $unsigned($random(seed)) % 4;
            if (choice == 1) begin
                rst_n = 1'b0;
                repeat (1 + $unsigned($random(seed)) % 4) @(negedge clk_ref);
                rst_n = 1'b1;
            end else if (choice == 2) begin
                #(($unsigned($random(seed)) % 250000) / 1000.0) rst_n = 1'b0;
                #(($unsigned($random(seed)) % 900000) / 1000.0) rst_n = 1'b1;
            end

            length = 20 + $unsigned($random(seed)) % 300;
            repeat (length) begin
                @(negedge clk_ref);
                start = $unsigned($random(seed)) % 48 == 0;
            end
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
