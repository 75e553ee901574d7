// =============================================================================
// odiode_swapped.v   Test input: the odiode stub with inp and inn swapped
// =============================================================================
// Written for tests/views.test, which must find that this port order is not
// the top cell's.

(* blackbox *)
module odiode (
    inout wire inn,
    inout wire inp,
    inout wire out,
    inout wire vss
);
endmodule
