// Edeon macro model

`timescale 1ns/1ps

// The synthesised registers of edeon_front and the timing model of the core
module edeon_sram16x16 #(
    // Path equations of edeon_core_model at 16x16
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
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

    logic        acc_q;
    logic        we_q;
    logic [1:0]  wmask_q;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        done;

    edeon_front front (
        .clk     (clk),
        .rst_n   (rst_n),
        .ce      (ce),
        .we      (we),
        .wmask   (wmask),
        .addr    (addr),
        .din     (din),
        .done    (done),
        .acc_q   (acc_q),
        .we_q    (we_q),
        .wmask_q (wmask_q),
        .addr_q  (addr_q),
        .din_q   (din_q)
    );

    edeon_core_model #(
        .ROWS                   (16),
        .COLUMNS                (16),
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
    ) core (
        .rst_n   (rst_n),
        .acc_q   (acc_q),
        .we_q    (we_q),
        .wmask_q (wmask_q),
        .addr_q  (addr_q),
        .din_q   (din_q),
        .dout    (dout),
        .done    (done)
    );

endmodule
