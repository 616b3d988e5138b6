`timescale 1ns/1ps

// Reset test of the trim search, counting unknown output bits after reset
module logic_reset;

    localparam real HALF_PERIOD    = 10.0;
    localparam int  RESET_CYCLES   = 4;
    localparam int  CHECK_CYCLES   = 24;
    localparam int  UNKNOWN_CYCLES = 8;
    localparam int  PASS_CODE      = 4;

    logic clk          = 1'b0;
    logic rst_n        = 1'b0;
    logic inputs_known = 1'b0;
    int   unknown_outputs = 0;

    always #(HALF_PERIOD) clk = ~clk;

    // search with known inputs
    wire [7:0] known_q;
    wire       known_ce, known_we, known_margin, known_done, known_fail;
    wire [4:0] known_addr;
    wire [7:0] known_din;
    wire [2:0] known_trim;

    trim_search known (
        .clk, .rst_n, .q(known_q),
        .user_ce(1'b0), .user_we(1'b0), .user_addr(5'd3), .user_din(8'h3C),
        .ce(known_ce), .we(known_we), .addr(known_addr), .din(known_din),
        .trim(known_trim), .margin(known_margin), .done(known_done), .fail(known_fail)
    );

    search_macro #(.PASS_CODE(PASS_CODE)) known_macro (
        .clk, .ce(known_ce), .we(known_we), .margin(known_margin),
        .addr(known_addr), .din(known_din), .trim(known_trim), .q(known_q)
    );

    // search whose q and user inputs are X at first
    wire [7:0] late_macro_q;
    wire [7:0] late_q         = inputs_known ? late_macro_q : 8'hxx;
    wire       late_user_ce   = inputs_known ? 1'b1 : 1'bx;
    wire       late_user_we   = inputs_known ? 1'b0 : 1'bx;
    wire [4:0] late_user_addr = inputs_known ? 5'd21 : 5'hxx;
    wire [7:0] late_user_din  = inputs_known ? 8'hA5 : 8'hxx;
    wire       late_ce, late_we, late_margin, late_done, late_fail;
    wire [4:0] late_addr;
    wire [7:0] late_din;
    wire [2:0] late_trim;

    trim_search late (
        .clk, .rst_n, .q(late_q),
        .user_ce(late_user_ce), .user_we(late_user_we), .user_addr(late_user_addr),
        .user_din(late_user_din),
        .ce(late_ce), .we(late_we), .addr(late_addr), .din(late_din),
        .trim(late_trim), .margin(late_margin), .done(late_done), .fail(late_fail)
    );

    search_macro #(.PASS_CODE(PASS_CODE), .FIRST_Q(8'hxx)) late_macro (
        .clk, .ce(late_ce), .we(late_we), .margin(late_margin),
        .addr(late_addr), .din(late_din), .trim(late_trim), .q(late_macro_q)
    );

    task automatic count_unknown();
        unknown_outputs += $countbits({known_ce, known_we, known_addr, known_din, known_trim,
                                       known_margin, known_done, known_fail}, 'x, 'z);
        unknown_outputs += $countbits({late_ce, late_we, late_addr, late_din, late_trim,
                                       late_margin, late_done, late_fail}, 'x, 'z);
    endtask

    // Check at rising edges, half a period after the registers' falling edge,
    // and release reset there too, so it never meets a falling edge.
    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        count_unknown();
        rst_n = 1'b1;

        for (int cycle = 1; cycle <= CHECK_CYCLES; cycle++) begin
            @(posedge clk);
            count_unknown();
            if (cycle == UNKNOWN_CYCLES)
                inputs_known = 1'b1;
        end

        $display("unknown_outputs = %0d", unknown_outputs);

        // A search that never finishes leaves the user side unchecked.
        if (known_done !== 1'b1 || late_done !== 1'b1)
            $fatal(1, "a search did not finish within %0d cycles of reset", CHECK_CYCLES);
        $finish(0);
    end

endmodule

// Macro stand-in: writes and reads at the rising edge with Q 2 ns later, and
// a margin read below PASS_CODE returns the stored word inverted.
module search_macro #(
    parameter int         PASS_CODE = 4,
    parameter logic [7:0] FIRST_Q   = 8'h00
) (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic       margin,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic [2:0] trim,
    output logic [7:0] q
);

    logic [7:0] memory [32];

    initial q = FIRST_Q;

    always @(posedge clk)
        if (ce && we)
            memory[addr] <= din;
        else if (ce)
            q <= #2 (margin && trim < PASS_CODE) ? ~memory[addr] : memory[addr];

endmodule
