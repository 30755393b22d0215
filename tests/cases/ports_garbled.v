module st_block (div_out,
    en);
 output div_out;
 input [2:0] en;

 wire \ring0.r1 ;
 wire \ring0.r3 ;

 st_nand2_1 \ring0.stage1  (.A(\ring0.r3 ),
    .B(en[0]),
    .Y(\ring0.r1 );
 st_inv_1 \ring0.stage2  (.A(\ring0.r1 ),
