// Mode decoder

module mode_decoder (
    input  logic log,
    input  logic tm1,
    input  logic tm0,
    output logic nrm,
    output logic nrmb,
    output logic lo,
    output logic lob,
    output logic hi,
    output logic hib,
    output logic tn,
    output logic tnb,
    output logic lin,
    output logic linb
);

    // Decode the mode pins
    assign nrm = ~tm1 & ~tm0;
    assign lo  = (~log & ~tm1 &  tm0) | (log & tm1 & ~tm0);
    assign hi  = ~log &  tm1 & ~tm0;
    assign tn  =  log & ~tm1 &  tm0;
    assign lin = ~log;

    // Drive the complements
    assign nrmb = ~nrm;
    assign lob  = ~lo;
    assign hib  = ~hi;
    assign tnb  = ~tn;
    assign linb = ~lin;

endmodule
