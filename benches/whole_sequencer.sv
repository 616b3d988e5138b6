`timescale 1ns/1ps

// Trim search, then the test sequence on its user side. Besides the macro
// inputs we export, for the bench's measure, a read flag and the word that
// the read on the ports must return, which is the last word written to its
// address.
// The 33 outputs leave on two ports, because ngspice's Icarus shim
// (ivlng) holds a port's value in one 32-bit word and loops for ever on the
// first change of a wider one (design failures, whole bench that never
// ended). The deck sees the ports' bits in order, out_hi's top bit first, so
// {out_hi, out_lo} is the vector that the deck's node list names.
module whole_sequencer (
    input  wire [9:0]  in,
    output wire [16:0] out_hi,
    output wire [15:0] out_lo
);

    `include "test_sequence.svh"

    wire       clk   = in[9];
    wire       rst_n = in[8];
    wire [7:0] q     = in[7:0];

    wire       ce;
    wire       we;
    wire [4:0] addr;
    wire [7:0] din;
    wire [2:0] trim;
    wire       done;
    wire       fail;
    wire       margin;

    logic       user_ce;
    logic       user_we;
    logic [4:0] user_addr;
    logic [7:0] user_din;

    logic [5:0]  step;
    logic [13:0] operation;
    logic [7:0]  expected;
    logic [4:0]  good_reads;
    logic        read_ok;
    logic        test_read;
    logic        finished;
    logic        passed;
    logic        read;
    logic [7:0]  read_word;
    logic [7:0]  written [32];

    trim_search search (
        .clk       (clk),
        .rst_n     (rst_n),
        .q         (q),
        .user_ce   (user_ce),
        .user_we   (user_we),
        .user_addr (user_addr),
        .user_din  (user_din),
        .ce        (ce),
        .we        (we),
        .addr      (addr),
        .din       (din),
        .trim      (trim),
        .margin    (margin),
        .done      (done),
        .fail      (fail)
    );

    assign operation = test_step(step[4:0]);
    assign read_ok   = test_read && q == expected;
    assign read      = ce && !we;
    assign read_word = written[addr];

    // Words as written through the ports. The access on the ports is still
    // the one launched at the last falling edge, so a write is recorded as
    // it ends.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int word = 0; word < 32; word++)
                written[word] <= 8'h00;
        end else if (ce && we) begin
            written[addr] <= din;
        end
    end

    // Same edges as the search: launch on the falling edge and compare the
    // read launched one edge earlier. The test starts one idle cycle after
    // done, because done rises on the edge at which we first look at it.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= 6'd0;
            expected     <= 8'h00;
            good_reads   <= 5'd0;
            test_read    <= 1'b0;
            finished     <= 1'b0;
            passed       <= 1'b0;
            user_ce      <= 1'b0;
            user_we      <= 1'b0;
            user_addr    <= 5'd0;
            user_din     <= 8'h00;
        end else begin
            if (read_ok)
                good_reads <= good_reads + 5'd1;

            if (done && step < TEST_STEPS) begin
                step         <= step + 6'd1;
                user_ce      <= 1'b1;
                user_we      <= operation[13];
                user_addr    <= operation[12:8];
                user_din     <= operation[13] ? operation[7:0] : 8'h00;
                test_read    <= !operation[13];
                expected     <= operation[7:0];
            end else begin
                user_ce      <= 1'b0;
                user_we      <= 1'b0;
                test_read    <= 1'b0;
                if (step == TEST_STEPS && !finished) begin
                    finished <= 1'b1;
                    passed   <= done && !fail && good_reads + read_ok == TEST_READS;
                end
            end
        end
    end

    assign {out_hi, out_lo} = {margin, read, read_word, ce, we, addr, din, trim, test_read, finished, passed, done, fail};

endmodule
