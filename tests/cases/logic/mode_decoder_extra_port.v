module mode_decoder (hi,
    hib,
    lin,
    linb,
    lo,
    lob,
    log,
    nrm,
    nrmb,
    tm0,
    tm1,
    tn,
    tnb,
    test_enable);
 output hi;
 output hib;
 output lin;
 output linb;
 output lo;
 output lob;
 input log;
 output nrm;
 output nrmb;
 input tm0;
 input tm1;
 output tn;
 output tnb;
 input test_enable;

 wire net1;

 sg13g2_buf_1 input1 (.A(log),
    .X(net1));
endmodule
