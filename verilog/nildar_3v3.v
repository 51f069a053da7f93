// the macro's pins for an integrator's netlist; no logic inside (analog ESD clamp)
(* blackbox *)
module nildar_3v3 (
    inout  VDD,
    inout  VSS,
    input  TRIM2,
    input  TRIM1,
    input  TRIM0
);
endmodule
