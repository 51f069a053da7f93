module block (
    inout VSS,
    inout VDD,
    input TRIM0
);
endmodule
