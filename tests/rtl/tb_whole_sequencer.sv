`timescale 1ns/1ps

// Self-checking testbench of the whole bench's sequencer.
module tb_whole_sequencer;

    localparam real HALF_PERIOD = 10.0;
    localparam real ACCESS      = 3.0;
    localparam int  MAX_CYCLES  = 200;

    // +threshold: lowest code that reads correctly, 8 for none
    // +stuck_word: word whose bit 0 is stuck at 0, never the search's 0 or 15
    int threshold  = 0;
    int stuck_word = -1;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] q     = 8'h5A;
    wire [32:0] out;

    whole_sequencer dut (
        .in  ({clk, rst_n, q}),
        .out_hi (out[32:16]),
        .out_lo (out[15:0])
    );

    wire       margin    = out[32];
    wire       read      = out[31];
    wire [7:0] read_word = out[30:23];
    wire       ce        = out[22];
    wire       we        = out[21];
    wire [4:0] addr      = out[20:16];
    wire [7:0] d         = out[15:8];
    wire [2:0] trim      = out[7:5];
    wire       test_read = out[4];
    wire       finished  = out[3];
    wire       pass      = out[2];
    wire       done      = out[1];
    wire       fail      = out[0];

    always #(HALF_PERIOD) clk = ~clk;

    // summary counters
    int passed_checks = 0;
    int failed_checks = 0;

    int margin_errors = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed_checks++;
        end else begin
            failed_checks++;
            $display("FAIL: %s", what);
        end
    endtask

    // memory
    logic [7:0] memory  [32];
    logic [7:0] written [32];

    function automatic logic [7:0] stored(input logic [4:0] address, input logic [7:0] data);
        if (stuck_word >= 0 && address == stuck_word)
            return {data[7:1], 1'b0};
        return data;
    endfunction

    // Word at row r, column select s of the physical checkerboard: bit b sits
    // in column 2b + s, so every bit of the word holds (r + s) mod 2.
    function automatic logic [7:0] checkerboard(input logic [4:0] address);
        logic [7:0] word;
        for (int b = 0; b < 8; b++)
            word[b] = (address[3:0] + 2 * b + address[4]) % 2;
        return word;
    endfunction

    // bookkeeping
    bit         checking           = 1'b0;
    int         unknown_events     = 0;
    int         cycles             = 0;
    int         search_writes      = 0;
    int         search_reads       = 0;
    int         search_errors      = 0;
    int         test_writes        = 0;
    int         test_reads         = 0;
    int         test_read_edges    = 0;
    int         flag_errors        = 0;
    int         toggle_errors      = 0;
    int         pattern_errors     = 0;
    int         idle_errors        = 0;
    int         early_pass         = 0;
    int         write_order_errors = 0;
    int         read_flag_errors   = 0;
    int         read_word_errors   = 0;
    int         read_chain_errors  = 0;
    int         reads              = 0;
    logic [7:0] last_word          = 8'h00;
    bit         read_seen          = 1'b0;
    logic [7:0] last_read          = 8'h00;
    logic [4:0] pair_address [2];
    logic [7:0] pair_data    [2];
    logic [7:0] visited;
    logic [7:0] read_visited;

    // no unknown outputs after reset
    always @(out)
        if (checking && $isunknown(out)) begin
            unknown_events++;
            $display("unknown output %b at %0t", out, $time);
        end

    always @(negedge clk)
        if (checking && $isunknown(out))
            unknown_events++;

    always @(posedge clk) begin
        if (checking) begin
            cycles++;
            if ($isunknown(out))
                unknown_events++;

            // flags
            if (test_read !== (done && ce && !we))
                flag_errors++;
            if (test_read)
                test_read_edges++;
            if (pass && !finished)
                early_pass++;
            if (read !== (ce && !we))
                read_flag_errors++;

            // exported words: as written, each the complement of the one before
            if (ce && !we) begin
                if (read_word !== written[addr])
                    read_word_errors++;
                if (reads > 0 && read_word !== ~last_word)
                    read_chain_errors++;
                last_word = read_word;
                reads++;
            end
            if (finished && ce)
                idle_errors++;

            // search accesses
            if (ce && we && !done) begin
                if (!(search_writes == 0 && addr == 5'd15 && d == 8'hFF) &&
                    !(search_writes == 1 && addr == 5'd0 && d == 8'h00))
                    search_errors++;
                search_writes++;
            end

            if (ce && !we && !done) begin
                if (addr != (search_reads % 2 ? 5'd0 : 5'd15) ||
                    trim != 3'(search_reads / 2) || search_writes != 2)
                    search_errors++;
                if (d != (search_reads % 2 ? 8'h00 : 8'hFF))
                    search_errors++;
                search_reads++;
            end

            // the margin marks the search's reads and nothing else
            if (margin !== (ce && !we && !done))
                margin_errors++;

            // test writes, each pass starting with rows 0 and 5 of one column
            if (ce && we && done) begin
                if (test_writes % 8 < 2) begin
                    pair_address[test_writes % 8] = addr;
                    pair_data[test_writes % 8]    = d;
                end
                if (test_writes % 8 == 1 &&
                    !(pair_address[0][3:0] == 4'd0 && pair_address[1][3:0] == 4'd5 &&
                      pair_address[0][4] == pair_address[1][4] && pair_data[1] == ~pair_data[0]))
                    write_order_errors++;

                if (test_writes % 8 == 0)
                    visited = 8'h00;
                if (addr[3:0] % 5 != 0 || visited[addr[3:0] / 5 * 2 + addr[4]])
                    pattern_errors++;
                else
                    visited[addr[3:0] / 5 * 2 + addr[4]] = 1'b1;
                if (d != (test_writes < 8 ? checkerboard(addr) : ~checkerboard(addr)))
                    pattern_errors++;
                test_writes++;
            end

            // test reads, each the complement of the read before
            if (ce && !we && done) begin
                if (!read_seen || written[addr] !== ~last_read)
                    toggle_errors++;
                if (test_reads % 8 == 0)
                    read_visited = 8'h00;
                if (addr[3:0] % 5 != 0 || read_visited[addr[3:0] / 5 * 2 + addr[4]])
                    pattern_errors++;
                else
                    read_visited[addr[3:0] / 5 * 2 + addr[4]] = 1'b1;
                test_reads++;
            end

            // macro model
            if (ce && we) begin
                memory[addr]  <= stored(addr, d);
                written[addr] <= d;
            end
            if (ce && !we) begin
                read_seen = 1'b1;
                last_read = written[addr];
                if (trim >= threshold)
                    q <= #(ACCESS) memory[addr];
                else
                    q <= #(ACCESS) memory[addr] ^ 8'h10;  // too little split
            end
        end
    end

    initial begin
        void'($value$plusargs("threshold=%d", threshold));
        void'($value$plusargs("stuck_word=%d", stuck_word));

        #1 rst_n = 1'b0;
        #0.001 checking = 1'b1;
        #(4 * HALF_PERIOD + 4) rst_n = 1'b1;

        while (!finished && cycles < MAX_CYCLES)
            @(negedge clk);
        repeat (4) @(negedge clk);

        check(finished === 1'b1, "finished rises");
        check(done === 1'b1, "done is high");
        if (threshold <= 7) begin
            check(fail === 1'b0, "fail stays low");
            check(trim === 3'(threshold + 1 > 7 ? 7 : threshold + 1), $sformatf("held trim %0d", trim));
            check(search_reads == 2 * (threshold + 1), $sformatf("%0d search reads", search_reads));
        end else begin
            check(fail === 1'b1, "fail is high");
            check(trim === 3'd7, $sformatf("held trim %0d", trim));
            check(search_reads == 16, $sformatf("%0d search reads", search_reads));
        end
        check(pass === (threshold <= 7 && stuck_word < 0), $sformatf("pass is %b", pass));
        check(early_pass == 0, "pass only with finished");
        check(search_writes == 2 && search_errors == 0, "search accesses");
        check(margin_errors == 0, "MARGIN is high on the search's reads only");
        check(test_writes == 16, $sformatf("%0d test writes", test_writes));
        check(test_reads == 16, $sformatf("%0d test reads", test_reads));
        check(test_read_edges == 16, $sformatf("test_read high at %0d rising edges", test_read_edges));
        check(flag_errors == 0, "test_read marks exactly the test reads");
        check(toggle_errors == 0, "every read expects the complement of the one before");
        check(write_order_errors == 0, "word and complement to rows 0 and 5 first");
        check(pattern_errors == 0, "checkerboard and inverse in eight words");
        check(idle_errors == 0, "ce low after finished");
        check(read_flag_errors == 0, "read marks exactly the reads");
        check(reads == search_reads + test_reads, $sformatf("%0d reads", reads));
        check(read_word_errors == 0, "the exported word is the word written at the address read");
        check(read_chain_errors == 0, "every exported word is the complement of the one before");
        check(unknown_events == 0, $sformatf("%0d unknown outputs", unknown_events));

        $display("threshold %0d stuck_word %0d: code %0d, pass %b, fail %b, %0d cycles",
                 threshold, stuck_word, trim, pass, fail, cycles);
        $display("%0d passed, %0d failed", passed_checks, failed_checks);
        if (failed_checks != 0)
            $fatal(1, "sequencer checks failed");
        $finish;
    end

endmodule
