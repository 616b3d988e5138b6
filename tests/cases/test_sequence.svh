// Checkerboard and its inverse in rows 0, 5, 10 and 15 of both columns, each pass starting with the back-to-back write of a word and its complement to rows 0 and 5 of column 0.
// Each step is {write, A4, row, data}, where data is the word written or the word a read expects.
// Every read expects the complement of the read before it, starting from the 0x00 of the search's last read.

localparam int TEST_STEPS = 32;
localparam int TEST_READS = 16;

function automatic logic [13:0] test_step(input logic [4:0] index);
    case (index)
        // checkerboard writes
        5'd0:  test_step = {1'b1, 1'b0, 4'd0,  8'h00};
        5'd1:  test_step = {1'b1, 1'b0, 4'd5,  8'hFF};
        5'd2:  test_step = {1'b1, 1'b1, 4'd0,  8'hFF};
        5'd3:  test_step = {1'b1, 1'b1, 4'd5,  8'h00};
        5'd4:  test_step = {1'b1, 1'b0, 4'd10, 8'h00};
        5'd5:  test_step = {1'b1, 1'b1, 4'd10, 8'hFF};
        5'd6:  test_step = {1'b1, 1'b0, 4'd15, 8'hFF};
        5'd7:  test_step = {1'b1, 1'b1, 4'd15, 8'h00};

        // checkerboard reads
        5'd8:  test_step = {1'b0, 1'b1, 4'd0,  8'hFF};
        5'd9:  test_step = {1'b0, 1'b0, 4'd0,  8'h00};
        5'd10: test_step = {1'b0, 1'b0, 4'd5,  8'hFF};
        5'd11: test_step = {1'b0, 1'b1, 4'd5,  8'h00};
        5'd12: test_step = {1'b0, 1'b1, 4'd10, 8'hFF};
        5'd13: test_step = {1'b0, 1'b0, 4'd10, 8'h00};
        5'd14: test_step = {1'b0, 1'b0, 4'd15, 8'hFF};
        5'd15: test_step = {1'b0, 1'b1, 4'd15, 8'h00};

        // inverse writes
        5'd16: test_step = {1'b1, 1'b0, 4'd0,  8'hFF};
        5'd17: test_step = {1'b1, 1'b0, 4'd5,  8'h00};
        5'd18: test_step = {1'b1, 1'b1, 4'd0,  8'h00};
        5'd19: test_step = {1'b1, 1'b1, 4'd5,  8'hFF};
        5'd20: test_step = {1'b1, 1'b0, 4'd10, 8'hFF};
        5'd21: test_step = {1'b1, 1'b1, 4'd10, 8'h00};
        5'd22: test_step = {1'b1, 1'b0, 4'd15, 8'h00};
        5'd23: test_step = {1'b1, 1'b1, 4'd15, 8'hFF};

        // inverse reads, reverse order
        5'd24: test_step = {1'b0, 1'b1, 4'd15, 8'hFF};
        5'd25: test_step = {1'b0, 1'b0, 4'd15, 8'h00};
        5'd26: test_step = {1'b0, 1'b0, 4'd10, 8'hFF};
        5'd27: test_step = {1'b0, 1'b1, 4'd10, 8'h00};
        5'd28: test_step = {1'b0, 1'b1, 4'd5,  8'hFF};
        5'd29: test_step = {1'b0, 1'b0, 4'd5,  8'h00};
        5'd30: test_step = {1'b0, 1'b0, 4'd0,  8'hFF};
        5'd31: test_step = {1'b0, 1'b1, 4'd0,  8'h00};
    endcase
endfunction
