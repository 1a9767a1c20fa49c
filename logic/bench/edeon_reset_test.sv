// Edeon reset test

`timescale 1ns/1ps

module edeon_reset_test;

    localparam real PERIOD = 10.0;
    localparam real SETUP  = 1.0;
    localparam int  CYCLE_LIMIT = 20;

    // One macro on a running clock, one on a clock stopped low
    logic        clk = 1'b0;
    logic        clk_stopped = 1'b0;
    logic        rst_n;
    logic        ce;
    logic        we;
    logic [1:0]  wmask;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [15:0] dout_running;
    logic [15:0] dout_stopped;

    edeon_sram16x16 running (
        .clk   (clk),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .wmask (wmask),
        .addr  (addr),
        .din   (din),
        .dout  (dout_running)
    );

    edeon_sram16x16 stopped (
        .clk   (clk_stopped),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .wmask (wmask),
        .addr  (addr),
        .din   (din),
        .dout  (dout_stopped)
    );

    int cycles = 0;
    int checks = 0;
    int unknown_outputs = 0;

    // Clock
    always #(PERIOD / 2) clk = ~clk;

    // Stop a run that does not end
    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("logic_reset: stopped at the cycle limit of %0d", CYCLE_LIMIT);
            $finish(0);
        end
    end

    // Count the unknown bits of one output
    task automatic count(input string name, input logic [15:0] value, input int width);
        int unknown;
        string bits;
        unknown = 0;
        bits = "";
        for (int bit_index = width - 1; bit_index >= 0; bit_index--) begin
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                unknown++;
            bits = {bits, $sformatf("%b", value[bit_index])};
        end
        checks++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("logic_reset: UNKNOWN at %0.3f ns: %s has %0d unknown bits, %s",
                     $realtime, name, unknown, bits);
        end
    endtask

    // Check every output of both macros
    task automatic check_outputs(input string when);
        $display("logic_reset: checking every output %s", when);
        count("running dout", running.dout, 16);
        count("running acc_q", running.acc_q, 1);
        count("running we_q", running.we_q, 1);
        count("running wmask_q", running.wmask_q, 2);
        count("running addr_q", running.addr_q, 4);
        count("running din_q", running.din_q, 16);
        count("running done", running.done, 1);
        count("stopped dout", stopped.dout, 16);
        count("stopped acc_q", stopped.acc_q, 1);
        count("stopped we_q", stopped.we_q, 1);
        count("stopped wmask_q", stopped.wmask_q, 2);
        count("stopped addr_q", stopped.addr_q, 4);
        count("stopped din_q", stopped.din_q, 16);
        count("stopped done", stopped.done, 1);
    endtask

    initial begin
        // Power up with reset and every input unknown
        $display("logic_reset: power-up, reset low at 1 ns with every input unknown");
        #1.0;
        rst_n = 1'b0;

        // Two edges of the running clock in reset
        @(posedge clk);
        @(posedge clk);
        #(PERIOD / 2);
        check_outputs("in reset, after two edges");

        // Idle inputs from the setup time before the next edge
        #(PERIOD / 2 - SETUP);
        ce = 1'b0;
        we = 1'b0;
        wmask = 2'b00;
        addr = 4'd0;
        din = 16'h0000;
        @(posedge clk);
        #(PERIOD / 2);
        check_outputs("in reset, idle inputs");

        // Release reset between edges, then three idle cycles
        rst_n = 1'b1;
        #(SETUP);
        check_outputs("after the release of reset");
        repeat (3) begin
            @(posedge clk);
            #(PERIOD / 2);
            check_outputs("after an idle cycle");
        end

        $display("logic_reset: end of run, %0d checks, %0d unknown outputs", checks, unknown_outputs);
        $finish(0);
    end

endmodule
