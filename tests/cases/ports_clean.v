module st_block (div_out,
    en);
 output div_out;
 input [2:0] en;

 wire \ring0.r1 ;
 wire \ring0.r2 ;
 wire \ring0.r3 ;
 wire \ring0.tap_n ;
 wire \ring0.tap ;
 wire \ring1.r1 ;
 wire \ring1.r2 ;
 wire \ring1.r3 ;
 wire \ring1.tap_n ;
 wire \ring1.tap ;
 wire \ring2.r1 ;
 wire \ring2.r2 ;
 wire \ring2.r3 ;
 wire \ring2.tap_n ;
 wire \ring2.tap ;
 wire [2:0] shifted;
 wire merged;
 wire \divider.q0 ;
 wire \divider.q0_n ;
 wire \divider.q1 ;
 wire \divider.q1_n ;
 wire _0_;

 st_nand2_1 \ring0.stage1  (.A(\ring0.r3 ),
    .B(en[0]),
    .Y(\ring0.r1 ));
 st_inv_1 \ring0.stage2  (.A(\ring0.r1 ),
    .Y(\ring0.r2 ));
 st_inv_1 \ring0.stage3  (.A(\ring0.r2 ),
    .Y(\ring0.r3 ));
 st_inv_1 \ring0.buffer1  (.A(\ring0.r3 ),
    .Y(\ring0.tap_n ));
 st_inv_1 \ring0.buffer2  (.A(\ring0.tap_n ),
    .Y(\ring0.tap ));
 ls_lh_1 \ring0.shifter  (.A(\ring0.tap ),
    .A_N(\ring0.tap_n ),
    .X(shifted[0]));

 st_nand2_1 \ring1.stage1  (.A(\ring1.r3 ),
    .B(en[1]),
    .Y(\ring1.r1 ));
 st_nand2_1 \ring1.stage2  (.A(\ring1.r1 ),
    .B(en[1]),
    .Y(\ring1.r2 ));
 st_nand2_1 \ring1.stage3  (.A(\ring1.r2 ),
    .B(en[1]),
    .Y(\ring1.r3 ));
 st_inv_1 \ring1.buffer1  (.A(\ring1.r3 ),
    .Y(\ring1.tap_n ));
 st_inv_1 \ring1.buffer2  (.A(\ring1.tap_n ),
    .Y(\ring1.tap ));
 ls_lh_1 \ring1.shifter  (.A(\ring1.tap ),
    .A_N(\ring1.tap_n ),
    .X(shifted[1]));

 st_nor2_1 \ring2.stage1  (.A(\ring2.r3 ),
    .B(en[2]),
    .Y(\ring2.r1 ));
 st_nor2_1 \ring2.stage2  (.A(\ring2.r1 ),
    .B(en[2]),
    .Y(\ring2.r2 ));
 st_nor2_1 \ring2.stage3  (.A(\ring2.r2 ),
    .B(en[2]),
    .Y(\ring2.r3 ));
 st_inv_1 \ring2.buffer1  (.A(\ring2.r3 ),
    .Y(\ring2.tap_n ));
 st_inv_1 \ring2.buffer2  (.A(\ring2.tap_n ),
    .Y(\ring2.tap ));
 ls_lh_1 \ring2.shifter  (.A(\ring2.tap ),
    .A_N(\ring2.tap_n ),
    .X(shifted[2]));

 st_tapvpwrvgnd_1 TAP_ST_0_0 ();
 st_tapvpwrvgnd_1 TAP_ST_0_1 ();
 st_tapvpwrvgnd_1 TAP_ST_1_0 ();
 st_tapvpwrvgnd_1 TAP_ST_1_1 ();

 sky130_fd_sc_hd__xor3_1 \readout.merge  (.A(shifted[0]),
    .B(shifted[1]),
    .C(shifted[2]),
    .X(merged));
 sky130_fd_sc_hd__dfxtp_1 \divider.stage0  (.CLK(merged),
    .D(\divider.q0_n ),
    .Q(\divider.q0 ));
 sky130_fd_sc_hd__inv_1 \divider.invert0  (.A(\divider.q0 ),
    .Y(\divider.q0_n ));
 sky130_fd_sc_hd__dfxtp_1 \divider.stage1  (.CLK(\divider.q0_n ),
    .D(\divider.q1_n ),
    .Q(\divider.q1 ));
 sky130_fd_sc_hd__inv_1 \divider.invert1  (.A(\divider.q1 ),
    .Y(\divider.q1_n ));
 sky130_fd_sc_hd__buf_2 \readout.driver  (.A(\divider.q1 ),
    .X(_0_));
 assign div_out = _0_;
endmodule
