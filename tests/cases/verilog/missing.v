module block (
    inout VDD,
    inout VSS
);
endmodule
