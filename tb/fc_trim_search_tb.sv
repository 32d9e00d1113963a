// Testbench of fc_trim_search on a model oscillator, one case after another from a file.
`timescale 1ns / 1fs
module fc_trim_search_tb #(
    parameter int SETTLE  = 16,
    parameter int TIMEOUT = 64
);

    localparam int NONE     = 0;
    localparam int NO_EDGES = 1;
    localparam int STOP     = 2;
    localparam int RESET    = 3;
    localparam int RESTART  = 4;
    localparam int AGAIN    = 5;
    localparam int EARLY    = 6;
    localparam int RESUME   = 7;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic        osc_clk = 1'b0;
    logic [15:0] target  = 16'd0;
    logic [15:0] window  = 16'd0;
    logic [5:0]  code;
    logic        done;
    logic        error;

    fc_trim_search #(.SETTLE(SETTLE), .TIMEOUT(TIMEOUT)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .osc_clk(osc_clk),
        .target(target), .window(window), .code(code), .done(done), .error(error)
    );

    // REFERENCE
    // The half-period is each case's own and changes only while the search is in reset.
    real ref_half_ns = 125.0;

    initial forever #(ref_half_ns) clk_ref = ~clk_ref;

    // OSCILLATOR
    // Each half-period is the model's at the code on TRIM5..0 when the half-period begins.
    real  half_ns [64];
    logic running    = 1'b0;
    logic stop_level = 1'b0;

    initial forever begin
        if (running && !$isunknown(code)) begin
            #(half_ns[code]) osc_clk = ~osc_clk;
        end else begin
            osc_clk = stop_level;
            @(posedge running);
        end
    end

    // WINDOW LOG
    // Sampled on the edge where the search compares the count; a start on that edge discards it.
    integer log_fd;

    always @(posedge clk_ref)
        if (dut.state == dut.COMPARE && !start)
            $fdisplay(log_fd, "window %0d %0d", code, dut.count_q);

    // CASES
    integer cases_fd;
    integer kind, window_cycles, target_first, target_second, event_cycle, level, resume_cycle;
    integer index = 0;
    integer cycles;
    integer limit;
    real    case_ref_half_ns;
    string  cases_path, log_path;

    task automatic pulse_start(input integer value);
        target = 16'(value);
        start  = 1'b1;
        @(negedge clk_ref);
        start  = 1'b0;
        cycles = 1;
        $fdisplay(log_fd, "start");
    endtask

    task automatic run_case;
        logic       finished;
        logic       pending;
        logic       again;
        logic       held;
        logic [5:0] code_done;
        logic       error_done;

        $fdisplay(log_fd, "case %0d ref_half_ns %0.6f", index, case_ref_half_ns);
        running    = kind != NO_EDGES;
        stop_level = level[0];
        window     = 16'(window_cycles);
        limit      = 4 * (8 * (SETTLE + 3 * TIMEOUT + window_cycles + 4) + 16);

        @(negedge clk_ref) rst_n = 1'b0;
        ref_half_ns = case_ref_half_ns;
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        if (kind == EARLY) repeat (event_cycle) @(negedge clk_ref);
        else               repeat (4) @(negedge clk_ref);
        pulse_start(target_first);

        finished = 1'b0;
        pending  = kind == STOP || kind == RESET || kind == RESTART || kind == RESUME;
        again    = kind == AGAIN || (kind == RESUME && resume_cycle < 0);
        while (!finished) begin
            if (pending && cycles == event_cycle) begin
                pending = 1'b0;
                case (kind)
                    STOP, RESUME: running = 1'b0;
                    RESET: begin
                        #1 rst_n = 1'b0;
                        #1 $fdisplay(log_fd, "reset %0d %0d %0d", code, done, error);
                        repeat (3) @(negedge clk_ref);
                        rst_n = 1'b1;
                        repeat (4) @(negedge clk_ref);
                        pulse_start(target_second);
                    end
                    default: pulse_start(target_second);
                endcase
            end
            if (kind == RESUME && resume_cycle >= 0 && cycles == resume_cycle)
                running = 1'b1;

            if (done === 1'b1 && again) begin
                $fdisplay(log_fd, "first %0d %0d %0d", cycles, code, error);
                again   = 1'b0;
                running = kind != NO_EDGES;
                pulse_start(target_second);
            end else if (done === 1'b1 || cycles > limit) begin
                finished = 1'b1;
            end else begin
                @(negedge clk_ref);
                cycles = cycles + 1;
            end
        end

        if (done === 1'b1) begin
            code_done  = code;
            error_done = error;
            held       = 1'b1;
            repeat (20) begin
                @(negedge clk_ref);
                if (code !== code_done || done !== 1'b1 || error !== error_done) held = 1'b0;
            end
            $fdisplay(log_fd, "done %0d %0d %0d %0d", cycles, code_done, error_done, held);
        end else begin
            $fdisplay(log_fd, "hang %0d", cycles);
        end
    endtask

    initial begin
        integer read;
        if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("log=%s", log_path))
            $fatal(1, "usage: vvp SIM +cases=FILE +log=FILE");
        cases_fd = $fopen(cases_path, "r");
        if (cases_fd == 0) $fatal(1, "cannot read %s", cases_path);
        log_fd = $fopen(log_path, "w");
        if (log_fd == 0) $fatal(1, "cannot write %s", log_path);
        $fdisplay(log_fd, "settle %0d timeout %0d", SETTLE, TIMEOUT);

        repeat (2) @(negedge clk_ref);
        while ($fscanf(cases_fd, "%d %d %d %d %d %d %d %f", kind, window_cycles, target_first,
                       target_second, event_cycle, level, resume_cycle,
                       case_ref_half_ns) == 8) begin
            for (int c = 0; c < 64; c++) begin
                read = $fscanf(cases_fd, "%f", half_ns[c]);
                if (read != 1) $fatal(1, "case %0d: half-period %0d missing", index, c);
            end
            run_case();
            index = index + 1;
        end
        $fdisplay(log_fd, "end %0d", index);
        $fclose(log_fd);
        $finish;
    end

endmodule
