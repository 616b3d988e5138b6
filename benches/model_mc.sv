`timescale 1ns/1ps

// Monte Carlo of the trim search on the model at one corner, against the two
// designs that the trim replaces, a fixed inverter chain and the replica at
// one untrimmed code. Each part draws its sense amplifiers' offsets, its
// replica current and its cells' read currents, runs the search, and then
// draws a read current for every cell of its array. A bit's effective split
// is its cell's split less its sense amplifier's offset magnitude, and a
// part's weakest bit is the least of these over its 256 cells. The sizing
// run prints each part's needs, and the script picks one chain delay and one
// code from all five corners for the reading run.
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
    real   read_margin_mv;
    bit    sizing;
    real   chain_units;
    int    replica_code;

    real   weakest_cell [8];

    int    histogram [8];
    int    failed_search = 0;
    int    failed_read = 0;
    real   access_sum = 0.0;
    real   access_max = 0.0;
    real   weakest_min = 1.0e9;

    int    chain_short = 0;
    real   chain_access_sum = 0.0;
    real   chain_access_max = 0.0;
    real   chain_weakest_min = 1.0e9;
    real   chain_saved_sum = 0.0;
    real   chain_saved_min = 1.0e9;

    int    replica_short = 0;
    real   replica_access_sum = 0.0;
    real   replica_access_max = 0.0;
    real   replica_weakest_min = 1.0e9;
    real   replica_saved_sum = 0.0;
    real   replica_saved_min = 1.0e9;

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

    // the weakest cell of each bit over the 32 words
    task draw_array();
        real cell_current;
        foreach (weakest_cell[bit_index]) weakest_cell[bit_index] = 1.0e9;
        for (int word = 0; word < 32; word++)
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                cell_current = 1.0 + sigma_cell * gaussian();
                if (cell_current < weakest_cell[bit_index]) weakest_cell[bit_index] = cell_current;
            end
    endtask

    // A plain read of every word with SAE at t_sae, 1 if any bit is wrong.
    // The split never goes below zero, so each bit's weakest cell decides it.
    function int array_fails(input real t_sae);
        real split;
        array_fails = 0;
        split = macro.split_at(t_sae, macro.vdd);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (!macro.bit_read(1'b1, 1'b1, split * weakest_cell[bit_index], macro.offset_mv[bit_index], 1'b0)
                || macro.bit_read(1'b0, 1'b0, split * weakest_cell[bit_index], macro.offset_mv[bit_index], 1'b0))
                array_fails = 1;
    endfunction

    function real weakest_mv(input real t_sae);
        real split;
        real offset;
        real effective;
        weakest_mv = 1.0e9;
        split = macro.split_at(t_sae, macro.vdd);
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            offset = macro.offset_mv[bit_index];
            effective = split * weakest_cell[bit_index] - (offset < 0.0 ? -offset : offset);
            if (effective < weakest_mv) weakest_mv = effective;
        end
    endfunction

    // Earliest SAE that gives the weakest bit read_margin_mv, by bisection.
    // The weakest bit only grows with SAE time, and at time zero there is no split.
    function real need_sae_ns();
        real early;
        real late;
        real middle;
        early = 0.0;
        late = 1.0;
        for (int step = 0; step < 16 && weakest_mv(late) < read_margin_mv; step++) late = 2.0 * late;
        if (weakest_mv(late) < read_margin_mv)
            $fatal(1, "model_mc: no SAE time up to %0.1f ns gives %0.1f mV", late, read_margin_mv);
        for (int step = 0; step < 60; step++) begin
            middle = 0.5 * (early + late);
            if (weakest_mv(middle) >= read_margin_mv) late = middle;
            else early = middle;
        end
        return late;
    endfunction

    // clock to replica wordline, fire path and clock to row wordline
    function real chain_unit_ns();
        return (macro.d_rwl + macro.d_fire + macro.d_wl) * macro.delay_scale(macro.vdd, macro.vt_gate);
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params)
            || !$value$plusargs("parts=%d", parts)
            || !$value$plusargs("seed=%d", seed)
            || !$value$plusargs("sigma_offset_mv=%f", sigma_offset_mv)
            || !$value$plusargs("sigma_replica=%f", sigma_replica)
            || !$value$plusargs("sigma_cell=%f", sigma_cell)
            || !$value$plusargs("read_margin_mv=%f", read_margin_mv))
            $fatal(1, "model_mc: needs +params +parts +seed +sigma_offset_mv +sigma_replica +sigma_cell +read_margin_mv");
        sizing = $test$plusargs("sizing");
        if (!sizing && (!$value$plusargs("chain_units=%f", chain_units)
                        || !$value$plusargs("replica_code=%d", replica_code)))
            $fatal(1, "model_mc: needs +sizing, or +chain_units and +replica_code");
        if (!sizing && (chain_units <= 0.0 || replica_code < 0 || replica_code > 7))
            $fatal(1, "model_mc: chain_units %0f or replica_code %0d out of range", chain_units, replica_code);
        macro.load(params);
        macro.vdd = macro.v_fit;
        foreach (histogram[code]) histogram[code] = 0;
        if (sizing) $display("chain_unit_ns = %0.9f", chain_unit_ns());

        for (int part = 0; part < parts; part++) begin
            real trimmed_sae, trimmed;
            real chain_sae, chain;
            real replica_sae, replica;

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

            draw_array();

            if (sizing) begin
                $write("part %0d need_sae_ns %0.9f margin_mv", part, need_sae_ns());
                for (int code = 0; code < 8; code++)
                    $write(" %0.6f", weakest_mv(macro.sae_ns(code, macro.vdd)));
                $write("\n");
                continue;
            end

            // trimmed
            trimmed_sae = macro.sae_ns(trim, macro.vdd);
            trimmed = macro.access_at(trimmed_sae, macro.vdd);
            histogram[trim]++;
            if (fail) failed_search++;
            if (array_fails(trimmed_sae)) failed_read++;
            access_sum += trimmed;
            if (trimmed > access_max) access_max = trimmed;
            if (weakest_mv(trimmed_sae) < weakest_min) weakest_min = weakest_mv(trimmed_sae);

            // fixed inverter chain
            chain_sae = chain_units * chain_unit_ns();
            chain = macro.access_at(chain_sae, macro.vdd);
            if (weakest_mv(chain_sae) < read_margin_mv) chain_short++;
            if (weakest_mv(chain_sae) < chain_weakest_min) chain_weakest_min = weakest_mv(chain_sae);
            chain_access_sum += chain;
            if (chain > chain_access_max) chain_access_max = chain;
            chain_saved_sum += chain - trimmed;
            if (chain - trimmed < chain_saved_min) chain_saved_min = chain - trimmed;

            // untrimmed replica
            replica_sae = macro.sae_ns(replica_code, macro.vdd);
            replica = macro.access_at(replica_sae, macro.vdd);
            if (weakest_mv(replica_sae) < read_margin_mv) replica_short++;
            if (weakest_mv(replica_sae) < replica_weakest_min) replica_weakest_min = weakest_mv(replica_sae);
            replica_access_sum += replica;
            if (replica > replica_access_max) replica_access_max = replica;
            replica_saved_sum += replica - trimmed;
            if (replica - trimmed < replica_saved_min) replica_saved_min = replica - trimmed;
        end

        if (!sizing) begin
            for (int code = 0; code < 8; code++)
                $display("held %0d = %0d", code, histogram[code]);
            $display("search_failures = %0d", failed_search);
            $display("read_failures = %0d", failed_read);
            $display("access_mean_ns = %0.4f", access_sum / parts);
            $display("access_max_ns = %0.4f", access_max);
            $display("weakest_min_mv = %0.2f", weakest_min);
            $display("chain_sae_ns = %0.4f", chain_units * chain_unit_ns());
            $display("chain_short_parts = %0d", chain_short);
            $display("chain_weakest_min_mv = %0.2f", chain_weakest_min);
            $display("chain_access_mean_ns = %0.4f", chain_access_sum / parts);
            $display("chain_access_max_ns = %0.4f", chain_access_max);
            $display("chain_saved_mean_ns = %0.4f", chain_saved_sum / parts);
            $display("chain_saved_min_ns = %0.4f", chain_saved_min);
            $display("replica_short_parts = %0d", replica_short);
            $display("replica_weakest_min_mv = %0.2f", replica_weakest_min);
            $display("replica_access_mean_ns = %0.4f", replica_access_sum / parts);
            $display("replica_access_max_ns = %0.4f", replica_access_max);
            $display("replica_saved_mean_ns = %0.4f", replica_saved_sum / parts);
            $display("replica_saved_min_ns = %0.4f", replica_saved_min);
        end
        $finish;
    end

endmodule
