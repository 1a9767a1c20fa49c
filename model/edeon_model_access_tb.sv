// Edeon model access bench

`timescale 1ns/1ps

// Two reads that change all 16 outputs, timed from the clock edge
module edeon_model_access_tb #(
    parameter real DECODE_NS              = 1.9,
    parameter real DECODE_NS_PER_BIT      = 0.0,
    parameter real WORDLINE_NS            = 0.2,
    parameter real WORDLINE_NS_PER_COLUMN = 0.0,
    parameter real REPLICA_NS             = 0.1,
    parameter real REPLICA_NS_PER_ROW     = 0.0,
    parameter real SENSE_NS               = 0.4,
    parameter real OUTPUT_NS              = 0.9,
    parameter real RESTORE_NS             = 2.0,
    parameter real RESTORE_NS_PER_ROW     = 0.0
);

    localparam real PERIOD_NS = 10.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;

    edeon_sram16x16 #(
        .DECODE_NS              (DECODE_NS),
        .DECODE_NS_PER_BIT      (DECODE_NS_PER_BIT),
        .WORDLINE_NS            (WORDLINE_NS),
        .WORDLINE_NS_PER_COLUMN (WORDLINE_NS_PER_COLUMN),
        .REPLICA_NS             (REPLICA_NS),
        .REPLICA_NS_PER_ROW     (REPLICA_NS_PER_ROW),
        .SENSE_NS               (SENSE_NS),
        .OUTPUT_NS              (OUTPUT_NS),
        .RESTORE_NS             (RESTORE_NS),
        .RESTORE_NS_PER_ROW     (RESTORE_NS_PER_ROW)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .addr  (addr),
        .din   (din),
        .dout  (dout)
    );

    // Last change of dout
    realtime changed_at = 0.0;
    always @(dout)
        changed_at = $realtime;

    // Release of done
    realtime released_at = 0.0;
    always @(negedge dut.done)
        released_at = $realtime;

    realtime edge_at;

    // Run one cycle: inputs half a period before the edge
    task automatic operate(input logic write, input logic [3:0] address, input logic [15:0] data);
        ce = 1'b1;
        we = write;
        addr = address;
        din = data;
        #(PERIOD_NS / 2);
        clk = 1'b1;
        edge_at = $realtime;
        #(PERIOD_NS / 2);
        clk = 1'b0;
    endtask

    // Report a read at the end of its period
    task automatic report(input logic [3:0] address, input logic [15:0] expected);
        #(PERIOD_NS / 2 - 0.001);
        if (dout !== expected)
            $display("read word %0d: wrong data %h, expected %h", address, dout, expected);
        else if (changed_at <= edge_at || released_at <= edge_at)
            $display("read word %0d: no output change or no release of done in the cycle", address);
        else
            $display("read word %0d: access_ns = %.6f, cycle_ns = %.6f",
                     address, changed_at - edge_at, released_at - edge_at);
    endtask

    initial begin
        $display("model_access_tb: reset, two writes, two reads");
        #(PERIOD_NS / 2);
        rst_n = 1'b1;
        #(PERIOD_NS / 2);

        // Write ones to word 15 and zeros to word 0
        operate(1'b1, 4'd15, 16'hFFFF);
        operate(1'b1, 4'd0, 16'h0000);

        // Read each: dout goes from 0 to all ones and back
        operate(1'b0, 4'd15, 16'h0000);
        report(4'd15, 16'hFFFF);
        operate(1'b0, 4'd0, 16'h0000);
        report(4'd0, 16'h0000);

        ce = 1'b0;
        #(PERIOD_NS);
        $display("model_access_tb: done");
        $finish;
    end

endmodule
