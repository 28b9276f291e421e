// =============================================================================
// elacas_ctrl_delay.v  kit-cell delay line of the x hold
// =============================================================================
// 14 dlygate4sd3_1 in a row. On transistors with the ctrl bench's loads the
// x hold that it sets lasts about 4 to 6 ns over the corners; the ctrl bench
// measures that window at every corner.

module elacas_ctrl_delay (
    input  a,
    output y
);

    wire [13:0] tap;

    sky130_fd_sc_hd__dlygate4sd3_1 stage0 (.A(a), .X(tap[0]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage1 (.A(tap[0]), .X(tap[1]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage2 (.A(tap[1]), .X(tap[2]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage3 (.A(tap[2]), .X(tap[3]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage4 (.A(tap[3]), .X(tap[4]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage5 (.A(tap[4]), .X(tap[5]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage6 (.A(tap[5]), .X(tap[6]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage7 (.A(tap[6]), .X(tap[7]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage8 (.A(tap[7]), .X(tap[8]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage9 (.A(tap[8]), .X(tap[9]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage10 (.A(tap[9]), .X(tap[10]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage11 (.A(tap[10]), .X(tap[11]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage12 (.A(tap[11]), .X(tap[12]));
    sky130_fd_sc_hd__dlygate4sd3_1 stage13 (.A(tap[12]), .X(tap[13]));

    assign y = tap[13];

endmodule
