module mode_decoder (hi,
    hib,
    lo,
    lob,
    nrm,
    nrmb,
    tm0,
    tm1);
 output hi;
 output hib;
 output lo;
 output lob;
 output nrm;
 output nrmb;
 input tm0;
 input tm1;

 wire net1;

 sg13g2_buf_1 input1 (.A(tm0),
    .X(net1));
endmodule
