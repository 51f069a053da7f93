module block (
    inout VDD,
    inout VSS
    input TRIM0
);
endmodule
