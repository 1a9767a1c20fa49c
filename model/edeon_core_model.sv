// Edeon core timing model

`timescale 1ns/1ps

module edeon_core_model #(
    // Path equations; defaults are the plan's budget at ss_1v62_m40c for 16x16
    // Each part is an intrinsic delay plus a slope times the one load it drives.
    parameter int  ROWS                   = 16,
    parameter int  COLUMNS                = 16,
    parameter real DECODE_NS              = 1.9,  // clock edge to the selected NAND3 output, through wl_en
    parameter real DECODE_NS_PER_GATE     = 0.0,
    parameter real ADDRESS_NS             = 0.0,  // clock edge to the same output, through the address
    parameter real WORDLINE_NS            = 0.2,  // NAND3 output to rwl
    parameter real WORDLINE_NS_PER_PITCH  = 0.0,
    parameter real REPLICA_NS             = 0.1,  // rwl to the replica trip
    parameter real REPLICA_NS_PER_CELL    = 0.0,
    parameter real SENSE_NS               = 0.4,  // replica trip to sae
    parameter real SENSE_NS_PER_COLUMN    = 0.0,
    parameter real OUTPUT_NS              = 0.9,  // sae to the last dout valid
    parameter real OUTPUT_NS_PER_COLUMN   = 0.0,
    parameter real RESTORE_NS             = 2.0,  // replica trip to done released
    parameter real RESTORE_NS_PER_ROW     = 0.0
) (
    input  logic                       rst_n,
    input  logic                       acc_q,
    input  logic                       we_q,
    input  logic [(COLUMNS+7)/8-1:0]   wmask_q,
    input  logic [$clog2(ROWS)-1:0]    addr_q,
    input  logic [COLUMNS-1:0]         din_q,
    output logic [COLUMNS-1:0]         dout,
    output logic                       done
);

    localparam int ADDRESS_BITS = $clog2(ROWS);

    // One write enable for each byte of the word, bit 0 for columns 0 to 7
    localparam int BYTES = (COLUMNS + 7) / 8;

    // Loads, counted from the circuit at ROWS x COLUMNS
    // The restore follows the rbl cells and the pre_b load of the columns; it is assigned the rows.
    localparam int DECODE_GATES     = ROWS + 1;     // wordline drivers on wl_en, with the replica's
    localparam int WORDLINE_PITCHES = COLUMNS + 1;  // rwl carries a full row's wire
    localparam int REPLICA_CELLS    = ROWS;         // replica cells on rbl
    localparam int SENSE_COLUMNS    = COLUMNS;      // amplifiers and output latches on sae
    localparam int OUTPUT_COLUMNS   = COLUMNS;
    localparam int RESTORE_ROWS     = ROWS;

    // Parts of the read path
    // wl_en reaches the NAND3 last by design; the address term covers larger predecoders.
    localparam real DECODE_FROM_ENABLE = DECODE_NS + DECODE_NS_PER_GATE * DECODE_GATES;
    localparam real DECODE   = DECODE_FROM_ENABLE > ADDRESS_NS ? DECODE_FROM_ENABLE : ADDRESS_NS;
    localparam real WORDLINE = WORDLINE_NS + WORDLINE_NS_PER_PITCH * WORDLINE_PITCHES;
    localparam real REPLICA  = REPLICA_NS + REPLICA_NS_PER_CELL * REPLICA_CELLS;
    localparam real SENSE    = SENSE_NS + SENSE_NS_PER_COLUMN * SENSE_COLUMNS;
    localparam real OUTPUT   = OUTPUT_NS + OUTPUT_NS_PER_COLUMN * OUTPUT_COLUMNS;
    localparam real RESTORE  = RESTORE_NS + RESTORE_NS_PER_ROW * RESTORE_ROWS;

    // Sampling offset after the edge that raises acc_q
    localparam real SAMPLE = 0.001;

    logic [COLUMNS-1:0] memory [ROWS];

    // Access count; a reset or a new access retires the one under way
    int unsigned access = 0;

    // Access between its start and the replica trip, and whether its inputs moved
    logic opening = 1'b0;
    logic disturbed = 1'b0;

    // Word and columns whose cells are open to a write
    logic writing = 1'b0;
    logic [ADDRESS_BITS-1:0] writing_row;
    logic [COLUMNS-1:0] writing_columns;

    // Start from unknown cells
    // dout and done stay unknown too until a reset, as the transistor latches do.
    initial begin
        for (int row = 0; row < ROWS; row++)
            memory[row] = 'x;
    end

    // Clear the outputs and end any access on reset
    // A write cut between wordline and trip leaves its word unknown, and an
    // unknown reset leaves the outputs unknown.
    always @(rst_n) begin
        if (rst_n !== 1'b1) begin
            access++;
            opening = 1'b0;
            if (writing)
                memory[writing_row] = merge(memory[writing_row], 'x, writing_columns);
            writing = 1'b0;
            if (rst_n === 1'b0) begin
                dout = '0;
                done = 1'b0;
            end else begin
                dout = 'x;
                done = 1'bx;
            end
        end
    end

    // Start an access on a rise of acc_q
    always @(acc_q) begin
        if (rst_n !== 1'b0 && acc_q !== 1'b0) begin
            access++;
            fork
                run(access);
            join_none
        end
    end

    // Mark an access whose registers move before its trip
    // acc_q, we_q, wmask_q, addr_q and din_q must hold until the wordline has closed.
    always @(acc_q or we_q or wmask_q or addr_q or din_q) begin
        if (opening)
            disturbed = 1'b1;
    end

    // Columns that a mask may write: a byte whose enable is 1 or unknown
    function automatic logic [COLUMNS-1:0] reach(input logic [BYTES-1:0] mask);
        for (int column = 0; column < COLUMNS; column++)
            reach[column] = (mask[column / 8] !== 1'b0);
    endfunction

    // Columns that a mask writes for certain
    function automatic logic [COLUMNS-1:0] certain(input logic [BYTES-1:0] mask);
        for (int column = 0; column < COLUMNS; column++)
            certain[column] = (mask[column / 8] === 1'b1);
    endfunction

    // Word with the given columns taken from data
    function automatic logic [COLUMNS-1:0] merge(input logic [COLUMNS-1:0] word,
                                                 input logic [COLUMNS-1:0] data,
                                                 input logic [COLUMNS-1:0] columns);
        for (int column = 0; column < COLUMNS; column++)
            merge[column] = columns[column] ? data[column] : word[column];
    endfunction

    // Spoil what an unknown request may have touched
    // Reduction XOR stands in for $isunknown, which Icarus 12 and 13 return as 1 on a
    // known concatenation.
    task automatic spoil(input logic write, input logic [ADDRESS_BITS-1:0] address,
                         input logic [COLUMNS-1:0] columns);
        if (write !== 1'b0) begin
            if (^address === 1'bx) begin
                for (int row = 0; row < ROWS; row++)
                    memory[row] = merge(memory[row], 'x, columns);
            end else begin
                memory[address] = merge(memory[address], 'x, columns);
            end
        end
        if (write !== 1'b1)
            dout = 'x;
    endtask

    // Run one access: write at the trip, read at the sense instant
    // A reset or a new access changes the count, and the steps left then do nothing.
    task automatic run(input int unsigned ticket);
        logic request;
        logic write;
        logic [ADDRESS_BITS-1:0] address;
        logic [COLUMNS-1:0] data;
        logic [BYTES-1:0] mask;
        logic known;

        // Sample the registers after the rest of the same edge
        #(SAMPLE);
        if (ticket == access) begin
            request = acc_q;
            write = we_q;
            address = addr_q;
            data = din_q;
            mask = wmask_q;
            known = (request === 1'b1) && (^{write, address} !== 1'bx);
            opening = 1'b1;
            disturbed = 1'b0;

            // Hide the old word from the start of a read
            if (write !== 1'b1)
                dout = 'x;
        end

        // Open the wordline
        #(DECODE + WORDLINE - SAMPLE);
        if (ticket == access) begin
            if (disturbed)
                known = 1'b0;
            if (!known) begin
                spoil(write, address, disturbed ? '1 : reach(mask));
            end else if (write) begin
                writing = 1'b1;
                writing_row = address;
                writing_columns = reach(mask);
            end
        end

        // Trip the replica, end the wordline and raise done
        #(REPLICA);
        if (ticket == access) begin
            opening = 1'b0;
            writing = 1'b0;
            if (disturbed && known) begin
                known = 1'b0;
                spoil(write, address, '1);
            end

            // Write the enabled bytes; a byte whose enable is unknown is lost
            if (known && write) begin
                memory[address] = merge(memory[address], data, certain(mask));
                memory[address] = merge(memory[address], 'x, reach(mask) & ~certain(mask));
            end
            done = (request === 1'b1) ? 1'b1 : 1'bx;

            // Drive dout on a read, and release done once the bitlines are restored
            fork
                begin
                    if (write !== 1'b1) begin
                        #(SENSE + OUTPUT);
                        if (ticket == access)
                            dout = known ? memory[address] : 'x;
                    end
                end
                begin
                    #(RESTORE);
                    if (ticket == access)
                        done = 1'b0;
                end
            join
        end
    endtask

endmodule
