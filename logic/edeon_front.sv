// Edeon input registers

module edeon_front (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        done,
    output logic        acc_q,
    output logic        we_q,
    output logic [1:0]  wmask_q,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q
);

    logic write;
    logic access_clear_n;

    assign write = ce & we;

    // End an access while done is high
    assign access_clear_n = rst_n & ~done;

    // Address and write strobe
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            addr_q <= '0;
            we_q   <= 1'b0;
        end else begin
            addr_q <= addr;
            we_q   <= write;
        end
    end

    // Access request
    always_ff @(posedge clk or negedge access_clear_n) begin
        if (!access_clear_n)
            acc_q <= 1'b0;
        else
            acc_q <= ce;
    end

    // Write data and byte mask, clock gated by synthesis
    // The mask shares the data's gate, so a read clocks no more registers.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wmask_q <= '0;
            din_q   <= '0;
        end else if (write) begin
            wmask_q <= wmask;
            din_q   <= din;
        end
    end

endmodule
