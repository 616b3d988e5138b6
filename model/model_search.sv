`timescale 1ns/1ps

// Runs the trim search on the model at one supply and prints the held code
// and the model's figures at every code, for the model bench.
module model_search;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] q;
    logic       ce, we, margin, done, fail;
    logic [4:0] addr;
    logic [7:0] din;
    logic [2:0] trim;
    string      params;
    real        vdd;

    always #10 clk = !clk;

    trim_search search (
        .clk(clk), .rst_n(rst_n), .q(q),
        .user_ce(1'b0), .user_we(1'b0), .user_addr(5'd0), .user_din(8'h00),
        .ce(ce), .we(we), .addr(addr), .din(din), .trim(trim), .margin(margin),
        .done(done), .fail(fail)
    );

    issar_model macro (
        .clk(clk), .ce(ce), .we(we), .margin(margin), .addr(addr), .din(din), .trim(trim), .q(q)
    );

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model_search: no +params=FILE");
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_search: no +vdd=V");
        macro.load(params);
        macro.vdd = vdd;

        #25 rst_n = 1'b1;
        wait (done);
        #1;
        for (int code = 0; code < 8; code++)
            $display("code %0d split_mv %0.3f access_ns %0.4f sae_ns %0.4f decision_mv %0.3f", code,
                     macro.split_mv(code, vdd), macro.access_ns(code, vdd), macro.sae_ns(code, vdd),
                     macro.decision_split_mv(code, vdd));
        $display("held_code %0d", trim);
        $display("search_fail %0d", fail);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "model_search: the search never finished");
    end

endmodule
