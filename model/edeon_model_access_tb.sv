// Edeon model access bench

`timescale 1ns/1ps

// Two reads that change every output, timed from the clock edge
// Both writes enable every byte.
// At 16x16 the bench drives edeon_sram16x16, with the register RTL of the front.
// At any other size it drives edeon_core_model through registers that behave as the front's.
module edeon_model_access_tb #(
    parameter int  ROWS                   = 16,
    parameter int  COLUMNS                = 16,
    parameter real DECODE_NS              = 1.9,
    parameter real DECODE_NS_PER_GATE     = 0.0,
    parameter real ADDRESS_NS             = 0.0,
    parameter real WORDLINE_NS            = 0.2,
    parameter real WORDLINE_NS_PER_PITCH  = 0.0,
    parameter real REPLICA_NS             = 0.1,
    parameter real REPLICA_NS_PER_CELL    = 0.0,
    parameter real SENSE_NS               = 0.4,
    parameter real SENSE_NS_PER_COLUMN    = 0.0,
    parameter real OUTPUT_NS              = 0.9,
    parameter real OUTPUT_NS_PER_COLUMN   = 0.0,
    parameter real RESTORE_NS             = 2.0,
    parameter real RESTORE_NS_PER_ROW     = 0.0
);

    localparam real PERIOD_NS = 10.0;
    localparam int  ADDRESS_BITS = $clog2(ROWS);
    localparam logic [ADDRESS_BITS-1:0] LAST_WORD = ROWS - 1;
    localparam logic [COLUMNS-1:0] ONES = '1;

    logic                    clk = 1'b0;
    logic                    rst_n = 1'b0;
    logic                    ce = 1'b0;
    logic                    we = 1'b0;
    logic [1:0]              wmask = 2'b11;
    logic [ADDRESS_BITS-1:0] addr = '0;
    logic [COLUMNS-1:0]      din = '0;
    logic [COLUMNS-1:0]      dout;
    logic                    done;

    generate
        if (ROWS == 16 && COLUMNS == 16) begin : macro
            edeon_sram16x16 #(
                .DECODE_NS              (DECODE_NS),
                .DECODE_NS_PER_GATE     (DECODE_NS_PER_GATE),
                .ADDRESS_NS             (ADDRESS_NS),
                .WORDLINE_NS            (WORDLINE_NS),
                .WORDLINE_NS_PER_PITCH  (WORDLINE_NS_PER_PITCH),
                .REPLICA_NS             (REPLICA_NS),
                .REPLICA_NS_PER_CELL    (REPLICA_NS_PER_CELL),
                .SENSE_NS               (SENSE_NS),
                .SENSE_NS_PER_COLUMN    (SENSE_NS_PER_COLUMN),
                .OUTPUT_NS              (OUTPUT_NS),
                .OUTPUT_NS_PER_COLUMN   (OUTPUT_NS_PER_COLUMN),
                .RESTORE_NS             (RESTORE_NS),
                .RESTORE_NS_PER_ROW     (RESTORE_NS_PER_ROW)
            ) dut (
                .clk   (clk),
                .rst_n (rst_n),
                .ce    (ce),
                .we    (we),
                .wmask (wmask),
                .addr  (addr),
                .din   (din),
                .dout  (dout)
            );
            assign done = dut.done;
        end else begin : core
            logic                    acc_q;
            logic                    we_q;
            logic [ADDRESS_BITS-1:0] addr_q;
            logic [COLUMNS-1:0]      din_q;

            // Register the request as edeon_front does: done clears acc_q
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    we_q   <= 1'b0;
                    addr_q <= '0;
                    din_q  <= '0;
                end else begin
                    we_q   <= ce & we;
                    addr_q <= addr;
                    if (ce & we)
                        din_q <= din;
                end
            end

            always_ff @(posedge clk or negedge (rst_n & ~done)) begin
                if (!(rst_n & ~done))
                    acc_q <= 1'b0;
                else
                    acc_q <= ce;
            end

            edeon_core_model #(
                .ROWS                   (ROWS),
                .COLUMNS                (COLUMNS),
                .DECODE_NS              (DECODE_NS),
                .DECODE_NS_PER_GATE     (DECODE_NS_PER_GATE),
                .ADDRESS_NS             (ADDRESS_NS),
                .WORDLINE_NS            (WORDLINE_NS),
                .WORDLINE_NS_PER_PITCH  (WORDLINE_NS_PER_PITCH),
                .REPLICA_NS             (REPLICA_NS),
                .REPLICA_NS_PER_CELL    (REPLICA_NS_PER_CELL),
                .SENSE_NS               (SENSE_NS),
                .SENSE_NS_PER_COLUMN    (SENSE_NS_PER_COLUMN),
                .OUTPUT_NS              (OUTPUT_NS),
                .OUTPUT_NS_PER_COLUMN   (OUTPUT_NS_PER_COLUMN),
                .RESTORE_NS             (RESTORE_NS),
                .RESTORE_NS_PER_ROW     (RESTORE_NS_PER_ROW)
            ) dut (
                .rst_n   (rst_n),
                .acc_q   (acc_q),
                .we_q    (we_q),
                .wmask_q ('1),
                .addr_q  (addr_q),
                .din_q   (din_q),
                .dout    (dout),
                .done    (done)
            );
        end
    endgenerate

    // Last change of dout
    realtime changed_at = 0.0;
    always @(dout)
        changed_at = $realtime;

    // Release of done
    realtime released_at = 0.0;
    always @(negedge done)
        released_at = $realtime;

    realtime edge_at;

    // Run one cycle: inputs half a period before the edge
    task automatic operate(input logic write, input logic [ADDRESS_BITS-1:0] address, input logic [COLUMNS-1:0] data);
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
    // The cycle is the later of the release of done and the last dout change, as the equations take it.
    task automatic report(input logic [ADDRESS_BITS-1:0] address, input logic [COLUMNS-1:0] expected);
        #(PERIOD_NS / 2 - 0.001);
        if (dout !== expected)
            $display("read word %0d: wrong data %h, expected %h", address, dout, expected);
        else if (changed_at <= edge_at || released_at <= edge_at)
            $display("read word %0d: no output change or no release of done in the cycle", address);
        else
            $display("read word %0d: access_ns = %.6f, cycle_ns = %.6f", address, changed_at - edge_at,
                     (released_at > changed_at ? released_at : changed_at) - edge_at);
    endtask

    initial begin
        $display("model_access_tb: %0d rows by %0d columns; reset, two writes, two reads", ROWS, COLUMNS);
        #(PERIOD_NS / 2);
        rst_n = 1'b1;
        #(PERIOD_NS / 2);

        // Write ones to the last word and zeros to word 0
        operate(1'b1, LAST_WORD, ONES);
        operate(1'b1, '0, '0);

        // Read each: dout goes from 0 to all ones and back
        operate(1'b0, LAST_WORD, '0);
        report(LAST_WORD, ONES);
        operate(1'b0, '0, '0);
        report('0, '0);

        ce = 1'b0;
        #(PERIOD_NS);
        $display("model_access_tb: done");
        $finish;
    end

endmodule
