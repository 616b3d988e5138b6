`timescale 1ns/1ps

// Finds the replica trim code once after reset. We write 0xFF to word 15 and
// 0x00 to word 0, then read both at each code from 0 up with MARGIN asserted
// and D carrying the expected word, so every sense amplifier reads against a
// known offset. We keep the first code at which both reads match, plus one (at
// most 7), before raising done. If even code 7 fails we hold 7 and raise fail
// as well. Every macro input is launched on the falling clock edge and Q is
// sampled on the next falling edge, and after done the macro ports follow the
// user side with MARGIN low.

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] q,

    input  logic       user_ce,
    input  logic       user_we,
    input  logic [4:0] user_addr,
    input  logic [7:0] user_din,

    output logic       ce,
    output logic       we,
    output logic [4:0] addr,
    output logic [7:0] din,
    output logic [2:0] trim,
    output logic       margin,
    output logic       done,
    output logic       fail
);

    localparam logic [4:0] HIGH_ADDR = 5'd15;
    localparam logic [4:0] LOW_ADDR  = 5'd0;
    localparam logic [7:0] HIGH_WORD = 8'hFF;
    localparam logic [7:0] LOW_WORD  = 8'h00;

    typedef enum logic [2:0] {
        IDLE,
        WRITE_HIGH,
        WRITE_LOW,
        READ_HIGH,
        READ_LOW,
        FINISHED
    } state_t;

    state_t     state;
    logic       high_ok;
    logic       search_ce;
    logic       search_we;
    logic [4:0] search_addr;
    logic [7:0] search_din;
    logic       search_margin;

    // The state names the access now on the ports, launched at the last
    // falling edge, so the case below samples its result and launches the next.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            high_ok     <= 1'b0;
            trim        <= 3'd0;
            done        <= 1'b0;
            fail        <= 1'b0;
            search_ce   <= 1'b0;
            search_we   <= 1'b0;
            search_addr <= 5'd0;
            search_din  <= 8'h00;
            search_margin <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state       <= WRITE_HIGH;
                    search_ce   <= 1'b1;
                    search_we   <= 1'b1;
                    search_addr <= HIGH_ADDR;
                    search_din  <= HIGH_WORD;
                end

                WRITE_HIGH: begin
                    state       <= WRITE_LOW;
                    search_addr <= LOW_ADDR;
                    search_din  <= LOW_WORD;
                end

                WRITE_LOW: begin
                    state         <= READ_HIGH;
                    search_we     <= 1'b0;
                    search_addr   <= HIGH_ADDR;
                    search_din    <= HIGH_WORD;
                    search_margin <= 1'b1;
                end

                READ_HIGH: begin
                    state       <= READ_LOW;
                    high_ok     <= (q == HIGH_WORD);
                    search_addr <= LOW_ADDR;
                    search_din  <= LOW_WORD;
                end

                READ_LOW: begin
                    if (high_ok && q == LOW_WORD) begin
                        state         <= FINISHED;
                        trim          <= (trim == 3'd7) ? 3'd7 : trim + 3'd1;
                        done          <= 1'b1;
                        search_ce     <= 1'b0;
                        search_margin <= 1'b0;
                    end else if (trim == 3'd7) begin
                        state         <= FINISHED;
                        done          <= 1'b1;
                        fail          <= 1'b1;
                        search_ce     <= 1'b0;
                        search_margin <= 1'b0;
                    end else begin
                        state       <= READ_HIGH;
                        trim        <= trim + 3'd1;
                        search_addr <= HIGH_ADDR;
                        search_din  <= HIGH_WORD;
                    end
                end

                default: begin
                    state         <= FINISHED;
                    search_ce     <= 1'b0;
                    search_margin <= 1'b0;
                end
            endcase
        end
    end

    // user side after done
    assign ce   = done ? user_ce   : search_ce;
    assign we   = done ? user_we   : search_we;
    assign addr = done ? user_addr : search_addr;
    assign din    = done ? user_din  : search_din;
    assign margin = done ? 1'b0      : search_margin;

endmodule
