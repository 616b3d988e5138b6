`timescale 1ns/1ps

// Real-number model of the ISSAR macro's read, for the trim search and the
// datasheet. A read's timing and bitline split follow from a handful of
// delays, currents and capacitances fitted to the block benches at one
// corner and supply; every other supply scales them by the alpha-power law.
// The memory itself is an ideal array, and a bit reads wrong when its split,
// less the search margin, loses to its sense amplifier's offset. A search
// read is judged on the split a little after SAE, because the latch goes on
// integrating its inputs while it resolves.

module issar_model (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic       margin,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic [2:0] trim,
    output logic [7:0] q
);

    // fitted at the corner's supply v_fit (ns, mV, V)
    real v_fit;
    real vt_gate;          // effective threshold of the logic's delays
    real vt_cell;          // effective threshold of the cell's read current
    real alpha;            // velocity-saturation index of both
    real d_rwl;            // clock to replica wordline
    real tau_rbl;          // replica bitline to the detector's trip at code 0, C_rbl dV / I_rep
    real tau_trim;         // the same for one code step, C_trim dV / I_rep
    real d_fire;           // detector, SAE latch and SAE driver
    real d_wl;             // clock to row wordline, through the lead chain and decoder
    real d_develop;        // row wordline to the start of the split at the sense inputs
    real split_rate;       // split growth at the sense inputs, I_cell / C_bitline (mV/ns)
    real d_sense;          // SAE to Q at the reference split
    real tau_sense;        // sense amplifier's regeneration time constant
    real split_ref;        // reference split of d_sense (mV)
    real margin_mv;        // search margin at the sense inputs
    real t_decide;         // SAE to the split that a margin read is judged on

    // part under test
    real vdd = 1.8;
    real replica_scale = 1.0;   // replica cells' current over its nominal
    real cell_scale [8];        // read current of the addressed cell of each bit over its nominal
    real offset_mv [8];         // input offset of each bit's sense amplifier, + favours a 1

    logic [7:0] memory [32];
    logic [7:0] read_word;

    initial
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            offset_mv[bit_index] = 0.0;
            cell_scale[bit_index] = 1.0;
        end

    // parameters from a file of "name value" lines; # starts a comment line
    task automatic load(input string path);
        int handle;
        string line;
        string name;
        real value;
        int seen;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "issar_model: cannot open %s", path);
        seen = 0;
        while ($fgets(line, handle) > 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "issar_model: unreadable line in %s: %s", path, line);
            seen++;
            if      (name == "v_fit")      v_fit = value;
            else if (name == "vt_gate")    vt_gate = value;
            else if (name == "vt_cell")    vt_cell = value;
            else if (name == "alpha")      alpha = value;
            else if (name == "d_rwl")      d_rwl = value;
            else if (name == "tau_rbl")    tau_rbl = value;
            else if (name == "tau_trim")   tau_trim = value;
            else if (name == "d_fire")     d_fire = value;
            else if (name == "d_wl")       d_wl = value;
            else if (name == "d_develop")  d_develop = value;
            else if (name == "split_rate") split_rate = value;
            else if (name == "d_sense")    d_sense = value;
            else if (name == "tau_sense")  tau_sense = value;
            else if (name == "split_ref")  split_ref = value;
            else if (name == "margin_mv")  margin_mv = value;
            else if (name == "t_decide")   t_decide = value;
            else $fatal(1, "issar_model: unknown parameter %s in %s", name, path);
        end
        $fclose(handle);
        if (seen != 16) $fatal(1, "issar_model: %0d of 16 parameters in %s", seen, path);
    endtask

    // alpha-power law: a gate delay goes as C V / I, and I as (V - Vt)^alpha
    function automatic real current_scale(input real supply, input real vt);
        return ((supply - vt) / (v_fit - vt)) ** alpha;
    endfunction

    function automatic real delay_scale(input real supply, input real vt);
        return (supply / v_fit) / current_scale(supply, vt);
    endfunction

    // clock to SAE: replica wordline, replica bitline discharge, fire path
    function automatic real sae_ns(input int code, input real supply);
        real logic_scale = delay_scale(supply, vt_gate);
        real replica_scale_now = delay_scale(supply, vt_cell) / replica_scale;
        return (d_rwl + d_fire) * logic_scale + (tau_rbl + code * tau_trim) * replica_scale_now;
    endfunction

    // split at the sense inputs when SAE fires at t_sae: the cell's current
    // into the bitline from the wordline's rise until then
    function automatic real split_at(input real t_sae, input real supply);
        real develop = t_sae - (d_wl + d_develop) * delay_scale(supply, vt_gate);
        if (develop < 0.0) develop = 0.0;
        return split_rate * current_scale(supply, vt_cell) * develop;
    endfunction

    // clock to Q: the latch regenerates from the split, then drives Q
    function automatic real access_at(input real t_sae, input real supply);
        real split = split_at(t_sae, supply);
        if (split < 1.0) split = 1.0;
        return t_sae + (d_sense + tau_sense * $ln(split_ref / split)) * delay_scale(supply, vt_gate);
    endfunction

    function automatic real split_mv(input int code, input real supply);
        return split_at(sae_ns(code, supply), supply);
    endfunction

    function automatic real access_ns(input int code, input real supply);
        return access_at(sae_ns(code, supply), supply);
    endfunction

    // the split that a margin read at this code is judged on
    function automatic real decision_split_mv(input int code, input real supply);
        return split_at(sae_ns(code, supply) + t_decide * delay_scale(supply, vt_gate), supply);
    endfunction

    // The sense amplifier sees the stored bit's split, pushed back by the
    // margin against the expected bit (D) on a search read, plus its offset.
    function automatic logic bit_read(input logic stored, input logic expected, input real split,
                                      input real offset, input logic with_margin);
        real signed_input = (stored ? split : -split)
            - (with_margin ? (expected ? margin_mv : -margin_mv) : 0.0);
        return (signed_input + offset > 0.0);
    endfunction

    initial q = 8'h00;

    always @(posedge clk) begin
        if (ce && we) begin
            memory[addr] <= din;
        end else if (ce) begin
            real split;
            split = margin ? decision_split_mv(trim, vdd) : split_mv(trim, vdd);
            for (int bit_index = 0; bit_index < 8; bit_index++)
                read_word[bit_index] = bit_read(memory[addr][bit_index], din[bit_index],
                                                split * cell_scale[bit_index], offset_mv[bit_index], margin);
            q <= #(access_ns(trim, vdd)) read_word;
        end
    end

endmodule
