// Mode decoder

module mode_decoder (
    input  logic tm1,
    input  logic tm0,
    output logic nrm,
    output logic nrmb,
    output logic lo,
    output logic lob,
    output logic hi,
    output logic hib
);

    // Decode the mode pins
    assign nrm = ~tm1 & ~tm0;
    assign lo  = ~tm1 &  tm0;
    assign hi  =  tm1 & ~tm0;

    // Drive the complements
    assign nrmb = ~nrm;
    assign lob  = ~lo;
    assign hib  = ~hi;

endmodule
