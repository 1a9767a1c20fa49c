// Edeon core timing model

`timescale 1ns/1ps

module edeon_core_model #(
    // Path equations; defaults are the plan's budget at ss_1v62_m40c
    parameter int  ROWS                   = 16,
    parameter int  COLUMNS                = 16,
    parameter real DECODE_NS              = 1.9,  // clock edge to the wordline driver output
    parameter real DECODE_NS_PER_BIT      = 0.0,
    parameter real WORDLINE_NS            = 0.2,  // driver output to the far cell
    parameter real WORDLINE_NS_PER_COLUMN = 0.0,
    parameter real REPLICA_NS             = 0.1,  // far cell to the replica trip
    parameter real REPLICA_NS_PER_ROW     = 0.0,
    parameter real SENSE_NS               = 0.4,  // replica trip to sae
    parameter real OUTPUT_NS              = 0.9,  // sae to the last dout valid
    parameter real RESTORE_NS             = 2.0,  // replica trip to done released
    parameter real RESTORE_NS_PER_ROW     = 0.0
) (
    input  logic                       rst_n,
    input  logic                       acc_q,
    input  logic                       we_q,
    input  logic [$clog2(ROWS)-1:0]    addr_q,
    input  logic [COLUMNS-1:0]         din_q,
    output logic [COLUMNS-1:0]         dout,
    output logic                       done
);

    localparam int ADDRESS_BITS = $clog2(ROWS);

    // Parts of the read path
    localparam real DECODE   = DECODE_NS + DECODE_NS_PER_BIT * ADDRESS_BITS;
    localparam real WORDLINE = WORDLINE_NS + WORDLINE_NS_PER_COLUMN * COLUMNS;
    localparam real REPLICA  = REPLICA_NS + REPLICA_NS_PER_ROW * ROWS;
    localparam real RESTORE  = RESTORE_NS + RESTORE_NS_PER_ROW * ROWS;
    localparam real TRIP     = DECODE + WORDLINE + REPLICA;
    localparam real ACCESS   = TRIP + SENSE_NS + OUTPUT_NS;
    localparam real CYCLE    = TRIP + RESTORE;

    logic [COLUMNS-1:0] memory [ROWS];

    // Access count; a reset or a new access retires the one under way
    int unsigned access = 0;

    // Word whose cells are open to a write
    logic writing = 1'b0;
    logic [ADDRESS_BITS-1:0] writing_row;

    initial begin
        dout = '0;
        done = 1'b0;
        for (int row = 0; row < ROWS; row++)
            memory[row] = 'x;
    end

    // Clear the outputs and end any access on reset
    // A write cut between wordline and trip leaves its word unknown.
    always @(negedge rst_n) begin
        access++;
        if (writing)
            memory[writing_row] = 'x;
        writing = 1'b0;
        dout = '0;
        done = 1'b0;
    end

    // Start an access on a rise of acc_q
    // Sample 1 ps later, after the other registers of the same edge.
    always @(acc_q) begin
        if (rst_n !== 1'b0 && acc_q !== 1'b0) begin
            access++;
            fork
                run(access);
            join_none
        end
    end

    // Spoil what an unknown request may have touched
    // Reduction XOR stands in for $isunknown, which Icarus 13 returns wrong on known values.
    task automatic spoil(input logic request, input logic write, input logic [ADDRESS_BITS-1:0] address);
        if (write !== 1'b0) begin
            if (^address === 1'bx) begin
                for (int row = 0; row < ROWS; row++)
                    memory[row] = 'x;
            end else begin
                memory[address] = 'x;
            end
        end
        if (write !== 1'b1)
            dout = 'x;
    endtask

    // Run one access: write at the trip, read at the sense instant
    task automatic run(input int unsigned ticket);
        logic request;
        logic write;
        logic [ADDRESS_BITS-1:0] address;
        logic [COLUMNS-1:0] data;
        logic known;
        #0.001;
        request = acc_q;
        write = we_q;
        address = addr_q;
        data = din_q;
        known = (request === 1'b1) && (^{write, address} !== 1'bx);
        if (ticket == access && write !== 1'b1)
            dout = 'x;

        // Open the wordline
        #(DECODE + WORDLINE - 0.001);
        if (ticket == access) begin
            if (!known) begin
                spoil(request, write, address);
            end else if (write) begin
                writing = 1'b1;
                writing_row = address;
            end

            // Trip the replica
            #(REPLICA);
        end
        if (ticket == access) begin
            done = 1'b1;
            writing = 1'b0;
            if (known && write)
                memory[address] = data;

            // Sense and drive the outputs
            if (write !== 1'b1) begin
                #(SENSE_NS + OUTPUT_NS);
                if (ticket == access)
                    dout = known ? memory[address] : 'x;
            end
        end

        // Release done once the bitlines are restored
        if (ticket == access) begin
            if (write === 1'b1)
                #(CYCLE - TRIP);
            else if (CYCLE > ACCESS)
                #(CYCLE - ACCESS);
        end
        if (ticket == access)
            done = 1'b0;
    endtask

endmodule
