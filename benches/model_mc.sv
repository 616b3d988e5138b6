`timescale 1ns/1ps

// Monte Carlo of the trim search on the model at one corner. Each part
// draws its sense amplifiers' offsets, its replica current and its cells'
// read currents, runs the search, and then reads every word plainly at the
// held code with fresh cell draws for all 32 words. We print the held-code
// histogram, the parts that fail a read, and the read time against a fixed
// sense-enable delay.
module model_mc;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] q;
    logic       ce, we, margin, done, fail;
    logic [4:0] addr;
    logic [7:0] din;
    logic [2:0] trim;

    string params;
    int    parts;
    int    seed;
    real   sigma_offset_mv;
    real   sigma_replica;
    real   sigma_cell;
    real   fixed_sae_ns;

    int    histogram [8];
    int    failed_search = 0;
    int    failed_read = 0;
    int    fixed_failed_read = 0;
    real   saved_sum = 0.0;
    real   saved_min = 1.0e9;
    real   access_sum = 0.0;
    real   access_max = 0.0;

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

    function real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1000000.0;
    endfunction

    // a plain read of every word at SAE time t_sae, with fresh cells; 1 if any bit is wrong
    function int array_fails(input real t_sae);
        real split;
        real cell_current;
        array_fails = 0;
        split = macro.split_at(t_sae, macro.vdd);
        for (int word = 0; word < 32; word++)
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                cell_current = 1.0 + sigma_cell * gaussian();
                if (!macro.bit_read(1'b1, 1'b1, split * cell_current, macro.offset_mv[bit_index], 1'b0)
                    || macro.bit_read(1'b0, 1'b0, split * cell_current, macro.offset_mv[bit_index], 1'b0))
                    array_fails = 1;
            end
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params)
            || !$value$plusargs("parts=%d", parts)
            || !$value$plusargs("seed=%d", seed)
            || !$value$plusargs("sigma_offset_mv=%f", sigma_offset_mv)
            || !$value$plusargs("sigma_replica=%f", sigma_replica)
            || !$value$plusargs("sigma_cell=%f", sigma_cell)
            || !$value$plusargs("fixed_sae_ns=%f", fixed_sae_ns))
            $fatal(1, "model_mc: needs +params +parts +seed +sigma_offset_mv +sigma_replica +sigma_cell +fixed_sae_ns");
        macro.load(params);
        macro.vdd = macro.v_fit;
        foreach (histogram[code]) histogram[code] = 0;

        for (int part = 0; part < parts; part++) begin
            real trimmed;
            real fixed;

            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                macro.offset_mv[bit_index] = sigma_offset_mv * gaussian();
                macro.cell_scale[bit_index] = 1.0 + sigma_cell * gaussian();
            end
            macro.replica_scale = 1.0 + sigma_replica * gaussian();

            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #3 rst_n = 1'b1;
            wait (done);
            @(posedge clk);

            histogram[trim]++;
            if (fail) failed_search++;
            if (array_fails(macro.sae_ns(trim, macro.vdd))) failed_read++;
            if (array_fails(fixed_sae_ns)) fixed_failed_read++;

            trimmed = macro.access_ns(trim, macro.vdd);
            fixed = macro.access_at(fixed_sae_ns, macro.vdd);
            access_sum += trimmed;
            if (trimmed > access_max) access_max = trimmed;
            saved_sum += fixed - trimmed;
            if (fixed - trimmed < saved_min) saved_min = fixed - trimmed;
        end

        for (int code = 0; code < 8; code++)
            $display("held %0d = %0d", code, histogram[code]);
        $display("search_failures = %0d", failed_search);
        $display("read_failures = %0d", failed_read);
        $display("fixed_read_failures = %0d", fixed_failed_read);
        $display("access_mean_ns = %0.4f", access_sum / parts);
        $display("access_max_ns = %0.4f", access_max);
        $display("fixed_access_ns = %0.4f", macro.access_at(fixed_sae_ns, macro.vdd));
        $display("saved_mean_ns = %0.4f", saved_sum / parts);
        $display("saved_min_ns = %0.4f", saved_min);
        $finish;
    end

endmodule
