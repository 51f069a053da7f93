module block (
    output VDD,
    inout VSS,
    input TRIM0
);
endmodule
