// ---------------------------------------------------------------------------
// kc_logic_broken.sv    stand-in logic that does not compile
// ---------------------------------------------------------------------------

module kc_logic (
    input  logic rstn,
    output logic pwren
);
    assign pwren = rstn &;
endmodule
