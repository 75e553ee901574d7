// =============================================================================
// odiode.v   Verilog stub of the odiode rectifier for the sensor node's netlist
// =============================================================================
// An analog macro: a black box with no logic inside, drawn in
// build/layout/odiode.gds with its abstract in build/layout/odiode.lef. The
// ports follow the top cell's order, .subckt odiode inp inn out vss.

(* blackbox *)
module odiode (
    inout wire inp,  // generator terminal, floating
    inout wire inn,  // generator terminal, floating
    inout wire out,  // buffer, and the supply of comparator, driver and bias
    inout wire vss   // substrate, converter NMOS sources and bulks, guard rings
);
endmodule
