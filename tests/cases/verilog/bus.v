module block (
    inout VDD,
    inout VSS,
    input [2:0] TRIM0
);
endmodule
