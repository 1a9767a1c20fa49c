// Edeon logic bench

`timescale 1ns/1ps

module edeon_logic_bench;

    // Clock and input timing
    // Inputs are valid only from the setup time before an edge to the hold
    // time after it, and unknown in between, so a late or early sample shows.
    localparam real PERIOD       = 10.0;
    localparam real SETUP        = 1.0;
    localparam real HOLD         = 0.3;
    localparam real ACCESS_LIMIT = 5.0;
    localparam real SETTLE       = 0.1;

    // Run length and seed
    localparam int RANDOM_CYCLES = 2000;
    localparam int CYCLE_LIMIT   = 4000;
    localparam int SEED          = 1207;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ce;
    logic        we;
    logic [1:0]  wmask;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [15:0] dout;

    edeon_sram16x16 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ce    (ce),
        .we    (we),
        .wmask (wmask),
        .addr  (addr),
        .din   (din),
        .dout  (dout)
    );

    // Reference memory, unknown until written
    // A byte whose write a reset cut may hold its old value, the new one, or unknown bits.
    logic [15:0] reference [16];
    logic [15:0] word_before [16];
    logic [1:0]  byte_cut [16];

    // Expected registers of edeon_front
    logic        expected_we_q;
    logic [1:0]  expected_wmask_q;
    logic [3:0]  expected_addr_q;
    logic [15:0] expected_din_q;

    // Expected dout outside a read
    logic [15:0] expected_dout;
    bit          dout_known = 1'b0;
    bit          reading = 1'b0;

    // Current cycle
    real         edge_time = -1.0;
    bit          edge_write = 1'b0;
    bit          cycle_write = 1'b0;
    logic [1:0]  cycle_mask;
    logic [3:0]  cycle_address;
    bit          cycle_enable = 1'b0;
    bit          cycle_read = 1'b0;
    logic [15:0] cycle_word;
    logic [1:0]  cycle_cut;
    logic [15:0] cycle_old;
    event        cycle_started;
    real         reset_offset_ns;
    real         reset_width_ns;
    event        reset_armed;
    int unsigned epoch = 0;
    int unsigned done_rises = 0;

    // Tallies
    int cycles = 0;
    int checks = 0;
    int failures = 0;
    integer seed = SEED;

    // Clock
    always #(PERIOD / 2) clk = ~clk;

    // Stop a run that does not end
    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("logic_bench: stopped at the cycle limit of %0d", CYCLE_LIMIT);
            $finish(0);
        end
    end

    // Count and report one check
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("logic_bench: FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Registered outputs move only at an edge or on reset
    always @(dut.we_q or dut.addr_q)
        check(rst_n === 1'b0 || $realtime == edge_time,
              $sformatf("we_q %b or addr_q %h moved between edges", dut.we_q, dut.addr_q));

    // din_q and wmask_q move only at the edge of a write
    always @(dut.din_q)
        check(rst_n === 1'b0 || ($realtime == edge_time && edge_write),
              $sformatf("din_q moved to %h without a write", dut.din_q));

    always @(dut.wmask_q)
        check(rst_n === 1'b0 || ($realtime == edge_time && edge_write),
              $sformatf("wmask_q moved to %b without a write", dut.wmask_q));

    // acc_q rises only at an edge
    always @(posedge dut.acc_q)
        check($realtime == edge_time, "acc_q rose between edges");

    // done clears acc_q
    always @(posedge dut.done) begin
        done_rises++;
        #(SETTLE);
        check(dut.acc_q === 1'b0, $sformatf("done left acc_q at %b", dut.acc_q));
    end

    // dout moves only during a read or on reset
    always @(dout)
        check(reading || rst_n === 1'b0, $sformatf("dout moved to %h outside a read", dout));

    // Compare the registers of edeon_front with their contract
    task automatic check_registers(input string when);
        check(dut.we_q === expected_we_q,
              $sformatf("%s: we_q %b, expected %b", when, dut.we_q, expected_we_q));
        check(dut.wmask_q === expected_wmask_q,
              $sformatf("%s: wmask_q %b, expected %b", when, dut.wmask_q, expected_wmask_q));
        check(dut.addr_q === expected_addr_q,
              $sformatf("%s: addr_q %h, expected %h", when, dut.addr_q, expected_addr_q));
        check(dut.din_q === expected_din_q,
              $sformatf("%s: din_q %h, expected %h", when, dut.din_q, expected_din_q));
    endtask

    // Compare dout with the last word read, or 0 after reset
    task automatic check_dout(input string when);
        if (dout_known)
            check(dout === expected_dout,
                  $sformatf("%s: dout %h, expected %h", when, dout, expected_dout));
    endtask

    // Check one cycle at the edge, at the access limit and at its end
    task automatic check_cycle(input bit enable, input bit read, input logic [3:0] address,
                               input logic [15:0] word, input logic [1:0] cut,
                               input logic [15:0] old);
        int unsigned start_epoch;
        int unsigned start_done_rises;
        bit          byte_pass;
        start_epoch = epoch;
        start_done_rises = done_rises;

        // Registers just after the edge
        #(SETTLE);
        if (epoch == start_epoch) begin
            check(dut.acc_q === enable,
                  $sformatf("after the edge: acc_q %b, expected %b", dut.acc_q, enable));
            check_registers("after the edge");
        end

        // Read data at the access limit
        #(ACCESS_LIMIT - SETTLE);
        if (epoch == start_epoch && read) begin
            reading = 1'b0;
            if (cut != 2'b00) begin
                byte_pass = 1'b1;
                for (int index = 0; index < 2; index++) begin
                    if (cut[index])
                        byte_pass &= dout[8 * index +: 8] === word[8 * index +: 8]
                                     || dout[8 * index +: 8] === old[8 * index +: 8]
                                     || dout[8 * index +: 8] === 8'hxx;
                    else
                        byte_pass &= dout[8 * index +: 8] === word[8 * index +: 8];
                end
                check(byte_pass,
                      $sformatf("read of word %0d after a cut write of bytes %b: dout %h, expected %h, %h or unknown",
                                address, cut, dout, word, old));
                expected_dout = dout;
                dout_known = (^dout !== 1'bx);
            end else begin
                check(dout === word,
                      $sformatf("read of word %0d: dout %h, expected %h", address, dout, word));
                expected_dout = word;
                dout_known = 1'b1;
            end
        end

        // End of the cycle, before the next setup
        #(PERIOD - SETUP - ACCESS_LIMIT - SETTLE);
        check(dut.acc_q === 1'b0, $sformatf("end of cycle: acc_q %b, expected 0", dut.acc_q));
        check(dut.done === 1'b0, $sformatf("end of cycle: done %b, expected 0", dut.done));
        check_registers("end of cycle");
        check_dout("end of cycle");
        if (epoch == start_epoch)
            check(done_rises - start_done_rises == (enable ? 1 : 0),
                  $sformatf("%0d rises of done in a cycle with ce %b",
                            done_rises - start_done_rises, enable));
    endtask

    // Run one cycle: drive the inputs in their window and set the expectations
    // The mask defaults to both bytes.
    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data, input logic [1:0] mask = 2'b11);
        @(negedge clk);
        #(PERIOD / 2 - SETUP);
        ce = enable;
        we = write;
        wmask = mask;
        addr = address;
        din = data;

        @(posedge clk);
        edge_time = $realtime;
        edge_write = enable & write;
        cycle_write = enable & write;
        cycle_mask = mask;
        cycle_address = address;
        if (rst_n === 1'b1) begin
            expected_we_q = enable & write;
            expected_addr_q = address;
            if (enable & write) begin
                expected_din_q = data;
                expected_wmask_q = mask;
                write_reference(address, data, mask);
            end
            if (enable & !write)
                reading = 1'b1;
        end
        cycle_enable = enable;
        cycle_read = enable & !write;
        cycle_word = reference[address];
        cycle_cut = byte_cut[address];
        cycle_old = word_before[address];
        -> cycle_started;

        #(HOLD);
        ce = 'x;
        we = 'x;
        wmask = 'x;
        addr = 'x;
        din = 'x;
    endtask

    // Write the enabled bytes of the reference, keeping each byte's value before
    task automatic write_reference(input logic [3:0] address, input logic [15:0] data,
                                   input logic [1:0] mask);
        logic [15:0] word;
        logic [15:0] old;
        logic [1:0]  cut;
        word = reference[address];
        old = word_before[address];
        cut = byte_cut[address];
        for (int index = 0; index < 2; index++) begin
            if (mask[index]) begin
                old[8 * index +: 8] = word[8 * index +: 8];
                word[8 * index +: 8] = data[8 * index +: 8];
                cut[index] = 1'b0;
            end
        end
        reference[address] = word;
        word_before[address] = old;
        byte_cut[address] = cut;
    endtask

    // Pulse reset low; a write of the current cycle may be lost
    task automatic reset_pulse(input real width);
        rst_n = 1'b0;
        epoch++;
        reading = 1'b0;
        expected_dout = '0;
        dout_known = 1'b1;
        expected_we_q = 1'b0;
        expected_wmask_q = '0;
        expected_addr_q = '0;
        expected_din_q = '0;
        if (cycle_write)
            byte_cut[cycle_address] |= cycle_mask;
        cycle_write = 1'b0;

        // Outputs cleared at once and until the release
        #(SETTLE);
        check_reset("in reset");
        #(width - 2 * SETTLE);
        check_reset("before the release of reset");
        #(SETTLE);
        rst_n = 1'b1;
    endtask

    // Compare every output with its value in reset
    task automatic check_reset(input string when);
        check(dut.acc_q === 1'b0, $sformatf("%s: acc_q %b", when, dut.acc_q));
        check(dut.done === 1'b0, $sformatf("%s: done %b", when, dut.done));
        check_registers(when);
        check_dout(when);
    endtask

    // Run a cycle with a reset pulse at an offset after its edge
    task automatic cycle_with_reset(input logic enable, input logic write, input logic [3:0] address,
                                    input logic [15:0] data, input real offset, input real width,
                                    input logic [1:0] mask = 2'b11);
        reset_offset_ns = offset;
        reset_width_ns = width;
        -> reset_armed;
        cycle(enable, write, address, data, mask);
    endtask

    // Pulse reset at the armed offset after the next edge
    // Static processes stand in for fork and join_none, which crash Icarus 12 in
    // an automatic task.
    always @(reset_armed) begin
        @(posedge clk);
        #(reset_offset_ns);
        reset_pulse(reset_width_ns);
    end

    // Check each cycle; one cycle's checks end before the next edge
    always @(cycle_started)
        check_cycle(cycle_enable, cycle_read, cycle_address, cycle_word, cycle_cut, cycle_old);

    // Read every word, with data and mask that the read must ignore
    task automatic read_all;
        for (int word = 0; word < 16; word++)
            cycle(1'b1, 1'b0, word[3:0], $random(seed), word[1:0]);
    endtask

    // Reset offset after the edge: before the wordline, around the trip, before and after dout
    // WORDLINE_RESET lies between the model's wordline (2.1 ns) and its trip (2.2 ns).
    localparam int  RESET_OFFSETS  = 6;
    localparam real WORDLINE_RESET = 2.15;

    function automatic real reset_offset(input int index);
        case (index)
            0: return 0.5;
            1: return 1.5;
            2: return 2.2;
            3: return 3.0;
            4: return 4.0;
            default: return 6.0;
        endcase
    endfunction

    // Word with its complement at the complementary address
    function automatic logic [15:0] pattern(input logic [3:0] address);
        return ({4{address}}) ^ 16'h0F0F;
    endfunction

    // Masks in an order that makes each of the 12 changes from one mask to another once
    localparam int MASK_CHANGES = 13;

    function automatic logic [1:0] mask_change(input int index);
        case (index)
            0: return 2'b00;
            1: return 2'b01;
            2: return 2'b00;
            3: return 2'b10;
            4: return 2'b00;
            5: return 2'b11;
            6: return 2'b01;
            7: return 2'b10;
            8: return 2'b01;
            9: return 2'b11;
            10: return 2'b10;
            11: return 2'b11;
            default: return 2'b00;
        endcase
    endfunction

    logic [3:0]  address;
    logic [15:0] data;
    logic [1:0]  mask;
    real         offset;
    int          choice;

    initial begin
        for (int word = 0; word < 16; word++) begin
            reference[word] = 'x;
            word_before[word] = 'x;
            byte_cut[word] = 2'b00;
        end

        // Power up with unknown inputs, then reset with the clock running
        $display("logic_bench: power-up reset, seed %0d", SEED);
        // Release it 2 ns after the third edge, so the first cycle starts on time.
        #1.0;
        reset_pulse(3 * PERIOD - PERIOD / 2 + 2.0 - 1.0);

        // Idle cycles after reset
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        cycle(1'b0, 1'b0, 4'd5, 16'h1234);

        // Directed writes and reads
        $display("logic_bench: writing every word");
        for (int word = 0; word < 16; word++)
            cycle(1'b1, 1'b1, word[3:0], pattern(word[3:0]));
        $display("logic_bench: reading every word");
        read_all();

        // Reads of a, then ~a, every bit of the address and the word flipping
        $display("logic_bench: back-to-back reads of complementary addresses");
        for (int word = 0; word < 16; word++) begin
            cycle(1'b1, 1'b0, word[3:0], 16'hFFFF);
            cycle(1'b1, 1'b0, ~word[3:0], 16'hFFFF);
        end

        // ce low with we high writes nothing and moves nothing
        $display("logic_bench: ce low with we high");
        for (int word = 0; word < 16; word++)
            cycle(1'b0, 1'b1, word[3:0], ~pattern(word[3:0]), word[1:0]);
        for (int word = 0; word < 16; word++)
            cycle(1'b0, 1'b0, word[3:0], ~pattern(word[3:0]), word[1:0]);
        read_all();

        // dout holds across writes, including one to the word just read, and idle cycles
        $display("logic_bench: dout holding across writes and idle cycles");
        cycle(1'b1, 1'b0, 4'd3, 16'h0000);
        cycle(1'b1, 1'b1, 4'd3, 16'hC3A5);
        cycle(1'b0, 1'b0, 4'd9, 16'hFFFF);
        cycle(1'b1, 1'b1, 4'd12, 16'h5A3C);
        cycle(1'b0, 1'b1, 4'd3, 16'h0000);
        cycle(1'b0, 1'b0, 4'd3, 16'h0000);
        cycle(1'b1, 1'b0, 4'd3, 16'h0000);
        cycle(1'b1, 1'b0, 4'd12, 16'h0000);
        cycle(1'b1, 1'b1, 4'd3, pattern(4'd3));
        cycle(1'b1, 1'b1, 4'd12, pattern(4'd12));

        // Each word under every mask, each write read at once with the mask inverted
        // The data inverts the word, so a byte written or kept by mistake shows.
        $display("logic_bench: writes under every mask, each read at once");
        for (int word = 0; word < 16; word++) begin
            for (int index = 0; index < 4; index++) begin
                mask = index;
                cycle(1'b1, 1'b1, word[3:0], ~reference[word], mask);
                cycle(1'b1, 1'b0, word[3:0], $random(seed), ~mask);
            end
        end

        // Back-to-back writes whose mask changes at every write, through all 12 changes
        $display("logic_bench: back-to-back writes, the mask changing at each");
        for (int index = 0; index < MASK_CHANGES; index++)
            cycle(1'b1, 1'b1, 4'd5, $random(seed), mask_change(index));
        cycle(1'b1, 1'b0, 4'd5, 16'h0000, 2'b00);
        for (int index = 0; index < MASK_CHANGES; index++)
            cycle(1'b1, 1'b1, index[3:0] + 4'd2, $random(seed), mask_change(index));
        read_all();
        for (int word = 0; word < 16; word++)
            cycle(1'b1, 1'b1, word[3:0], pattern(word[3:0]));

        // Reset in the middle of a read, before the wordline up to after dout is valid
        $display("logic_bench: reset during reads");
        for (int i = 0; i < RESET_OFFSETS; i++) begin
            address = i + 1;
            cycle(1'b1, 1'b0, ~address, 16'h0000);
            cycle_with_reset(1'b1, 1'b0, address, 16'h0000, reset_offset(i), 2.0);
            cycle(1'b0, 1'b0, address, 16'h0000);
            cycle(1'b1, 1'b1, ~address, pattern(~address));
            cycle(1'b0, 1'b1, address, 16'h0000);
            read_all();
        end

        // Reset in the middle of a write; only the written word may be lost
        $display("logic_bench: reset during writes");
        for (int i = 0; i < RESET_OFFSETS; i++) begin
            address = i + 8;
            cycle_with_reset(1'b1, 1'b1, address, ~pattern(address), reset_offset(i), 2.0);
            read_all();
            cycle(1'b1, 1'b1, address, pattern(address));
            cycle(1'b1, 1'b0, address, 16'h0000);
        end

        // Reset in the middle of a masked write; only its enabled bytes may be lost
        // The last offset falls inside the wordline pulse, where the enabled bytes turn unknown.
        $display("logic_bench: reset during masked writes");
        for (int index = 0; index < 3; index++) begin
            mask = index;
            for (int i = 0; i <= RESET_OFFSETS; i++) begin
                address = i + 2 * index;
                offset = i < RESET_OFFSETS ? reset_offset(i) : WORDLINE_RESET;
                cycle_with_reset(1'b1, 1'b1, address, ~pattern(address), offset, 2.0, mask);
                read_all();
                cycle(1'b1, 1'b1, address, pattern(address));
                cycle(1'b1, 1'b0, address, 16'h0000);
            end
        end

        // Random cycles with occasional resets
        $display("logic_bench: %0d random cycles", RANDOM_CYCLES);
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            choice = $unsigned($random(seed)) % 64;
            address = $random(seed);
            data = $random(seed);
            mask = $random(seed);
            if (choice == 0) begin
                offset = 0.5 + ($unsigned($random(seed)) % 56) * 0.1;
                cycle_with_reset($random(seed), $random(seed), address, data, offset, 2.0, mask);
            end else if (choice < 16) begin
                cycle(1'b0, $random(seed), address, data, mask);
            end else if (choice < 40) begin
                cycle(1'b1, 1'b0, address, data, mask);
            end else begin
                cycle(1'b1, 1'b1, address, data, mask);
            end
            if (n % 500 == 499)
                $display("logic_bench: %0d random cycles run, %0d failed checks so far", n + 1, failures);
        end

        // Final read-back
        $display("logic_bench: reading every word back");
        read_all();

        // End on an idle cycle, after its checks and before the next edge
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        #(PERIOD - HOLD - SETUP);

        $display("logic_bench: end of run, %0d cycles, %0d checks, %0d failed", cycles, checks, failures);
        $finish(0);
    end

endmodule
