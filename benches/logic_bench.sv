`timescale 1ns/1ps

// Self-checking bench of the trim search around the real-number model. At
// each corner's fitted parameters and a spread of sense-amplifier offsets
// and replica currents, the held code must be the first passing code plus
// one (7 at most), a part that passes no code must raise fail and hold 7, a
// reset in the middle of a search must restart it, and once done the user
// side must pass through with MARGIN low.
module logic_bench;

    localparam int PARTS = 24;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] q;
    logic       ce, we, margin, done, fail;
    logic [4:0] addr;
    logic [7:0] din;
    logic [2:0] trim;
    logic       user_ce = 1'b0;
    logic       user_we = 1'b0;
    logic [4:0] user_addr = 5'd0;
    logic [7:0] user_din = 8'h00;

    int failures = 0;
    int checks = 0;
    int seed = 7;
    string corners [5] = '{"tt", "ss", "ff", "sf", "fs"};
    string directory;

    always #10 clk = !clk;

    trim_search search (
        .clk(clk), .rst_n(rst_n), .q(q),
        .user_ce(user_ce), .user_we(user_we), .user_addr(user_addr), .user_din(user_din),
        .ce(ce), .we(we), .addr(addr), .din(din), .trim(trim), .margin(margin),
        .done(done), .fail(fail)
    );

    issar_model macro (
        .clk(clk), .ce(ce), .we(we), .margin(margin), .addr(addr), .din(din), .trim(trim), .q(q)
    );

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // what the search must hold, from the model's own reads of 0xFF and 0x00
    task automatic expected_result(output int code, output logic expect_fail);
        int first = -1;
        for (int candidate = 7; candidate >= 0; candidate--) begin
            real split = macro.decision_split_mv(candidate, macro.vdd);
            logic all_pass = 1'b1;
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                all_pass &= macro.bit_read(1'b1, 1'b1, split, macro.offset_mv[bit_index], 1'b1);
                all_pass &= !macro.bit_read(1'b0, 1'b0, split, macro.offset_mv[bit_index], 1'b1);
            end
            if (all_pass) first = candidate;
        end
        expect_fail = (first < 0);
        code = expect_fail ? 7 : (first == 7 ? 7 : first + 1);
    endtask

    task automatic run_search(input int reset_after);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1;
        if (reset_after > 0) begin
            repeat (reset_after) @(posedge clk);
            #3 rst_n = 1'b0;
            @(negedge clk);
            check(trim == 3'd0 && !done && !fail && !ce, "outputs cleared by a reset in the middle of a search");
            #3 rst_n = 1'b1;
        end
        fork
            wait (done);
            begin
                repeat (40) @(posedge clk);
                check(1'b0, "search finished within 40 cycles");
            end
        join_any
        disable fork;
    endtask

    task automatic check_part(input string label, input int reset_after);
        int code;
        logic expect_fail;
        expected_result(code, expect_fail);
        run_search(reset_after);
        check(done && trim == code[2:0] && fail == expect_fail,
              $sformatf("%s: held %0d fail %0d, expected %0d fail %0d", label, trim, fail, code, expect_fail));

        // user side after done
        repeat (6) begin
            @(negedge clk);
            user_ce = $urandom(seed) % 2;
            user_we = $urandom(seed) % 2;
            user_addr = $urandom(seed) % 32;
            user_din = $urandom(seed) % 256;
            #1;
            check(ce == user_ce && we == user_we && addr == user_addr && din == user_din && !margin
                  && trim == code[2:0],
                  $sformatf("%s: user side passes through after done", label));
        end
        user_ce = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", directory)) $fatal(1, "logic_bench: no +params=FOLDER");

        foreach (corners[index]) begin
            macro.load({directory, "/", corners[index], ".txt"});
            macro.vdd = macro.v_fit;

            for (int part = 0; part < PARTS; part++) begin
                // a spread of parts: offsets up to 4 sigma of the sa_offset bench,
                // then whole-word offsets that need the top codes, then parts that fail
                macro.replica_scale = 1.0;
                for (int bit_index = 0; bit_index < 8; bit_index++) begin
                    if (part < 16)
                        macro.offset_mv[bit_index] = ($itor($urandom(seed) % 5601) - 2800.0) / 100.0;
                    else if (part < 20)
                        macro.offset_mv[bit_index] = (bit_index == part % 8) ? 40.0 * (part - 15) : 0.0;
                    else
                        macro.offset_mv[bit_index] = (bit_index == 3) ? -400.0 : 0.0;
                end
                if (part >= 8 && part < 16)
                    macro.replica_scale = 0.8 + 0.05 * (part - 8);
                check_part($sformatf("%s part %0d", corners[index], part), (part % 6 == 5) ? 4 + part % 5 : 0);
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
