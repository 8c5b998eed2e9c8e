// Self-checking bench of stil_sel: the design under test (the RTL, or the
// synthesised gate netlist build/stil_sel.v, each with the kit's Verilog cell
// models) against a behavioural model, exhaustively over D, EN, FAST and RNG.
// Then a reset test: EN low with D, FAST and RNG unknown; every output must be
// known. Prints "failures = N" and "x_outputs = N".
`timescale 1ns/10ps

module tb_stil_sel;
  logic [7:0]  D;
  logic        EN, FAST, RNG;
  wire  [15:0] FS, FSB, CS, CSB;
  wire         ENN, ENNB, ENW, ENWB, ENA, ENAB, FSTA, FSTAB;

  stil_sel dut (.D(D), .EN(EN), .FAST(FAST), .RNG(RNG), .FS(FS), .FSB(FSB), .CS(CS), .CSB(CSB),
                .ENN(ENN), .ENNB(ENNB), .ENW(ENW), .ENWB(ENWB), .ENA(ENA), .ENAB(ENAB),
                .FSTA(FSTA), .FSTAB(FSTAB));

  // the behavioural model: all outputs as one vector
  function automatic logic [75:0] model(input logic [7:0] d, input logic en, fast, rng);
    logic [15:0] fs, cs;
    logic enn, enw, fsta;
    fs = en ? (16'b1 << d[3:0]) : 16'b0;
    cs = en ? (16'b1 << d[7:4]) : 16'b0;
    enn = en & rng;
    enw = en & ~rng;
    fsta = en & fast;
    return {fs, ~fs, cs, ~cs, enn, ~enn, enw, ~enw, en, ~en, fsta, ~fsta};
  endfunction

  wire [75:0] got = {FS, FSB, CS, CSB, ENN, ENNB, ENW, ENWB, ENA, ENAB, FSTA, FSTAB};

  integer failures = 0, x_outputs = 0, vectors = 0;
  logic [75:0] want;

  initial begin
    for (int v = 0; v < 2048; v++) begin
      {EN, FAST, RNG, D} = v[10:0];
      #1;
      want = model(D, EN, FAST, RNG);
      vectors++;
      if (got !== want) begin
        failures++;
        if (failures <= 10)
          $display("FAIL D=%h EN=%b FAST=%b RNG=%b got=%h want=%h", D, EN, FAST, RNG, got, want);
      end
    end
    // reset test: power-down with unknown inputs
    D = 8'bx; FAST = 1'bx; RNG = 1'bx; EN = 1'b0;
    #1;
    for (int i = 0; i < 76; i++)
      if (got[i] !== 1'b0 && got[i] !== 1'b1) x_outputs++;
    if (got !== model(8'b0, 1'b0, 1'b0, 1'b0)) begin
      failures++;
      $display("FAIL power-down with unknown inputs: got=%h", got);
    end
    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end
endmodule
