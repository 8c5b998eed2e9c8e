// Self-checking bench of stil_sel (the `logic` bench, run by benches/logic/run.py).
//
// The design under test is the RTL (rtl/stil_sel.sv) or the synthesised gate netlist
// (build/stil_sel.v), each with the kit's Verilog cell models, against a behavioural model
// of the selects' steady-state function and of the code latch (cleared while EN is 0,
// passing D while EN and STB are 1, holding its code while STB is 0). Every input vector
// (D[7:0], EN, FAST, RNG, STB: 4096) is applied twice, in counting order and in a
// scrambled order (so each vector is also reached from other predecessors, and with STB
// at 0 the held code is the one that history left), each after SETTLE ns.
//
// Reset test: every output must be known and at its power-down level
//   - at power-up, with EN undriven and D, FAST, RNG, STB undriven (z), then unknown (x);
//   - with EN driven low and D, FAST, RNG, STB unknown (x);
//   - the same two after the exhaustive run, from an enabled state;
// and once more at wake: EN high with STB low and D unknown, the outputs must be known and
// select code 0 (the latch was cleared in power-down).
// The EN pin's weak pull-down (stil_enpd) lies outside this block; here it is a pulldown
// on the EN net, which an undriven EN driver (z) leaves to it.
//
// Prints "vectors = N", "resets = N", "failures = N" (vectors and reset cases whose known
// outputs differ from the model), "x_outputs = N" (unknown outputs summed over the reset
// cases), then "end of bench". Failing vectors are listed without '='.
`timescale 1ns/10ps

module tb_stil_sel;
  parameter int SETTLE = 50;  // ns after each change; the kit's cell models carry no delay

  logic [7:0]  D;
  logic        FAST, RNG, STB;
  logic        en_drv;        // the EN pin's driver; 1'bz = undriven
  wire         EN;
  wire  [15:0] FS, FSB, CS, CSB;
  wire         ENN, ENNB, ENW, ENWB, ENA, ENAB, FSTA, FSTAB;

  assign EN = en_drv;
  pulldown (EN);              // stands for stil_enpd, the pin's weak pull-down

  stil_sel dut (.D(D), .EN(EN), .FAST(FAST), .RNG(RNG), .STB(STB), .FS(FS), .FSB(FSB), .CS(CS), .CSB(CSB),
                .ENN(ENN), .ENNB(ENNB), .ENW(ENW), .ENWB(ENWB), .ENA(ENA), .ENAB(ENAB),
                .FSTA(FSTA), .FSTAB(FSTAB));

  // the behavioural model of the code latch: q follows D while EN and STB are 1, holds
  // while STB is 0, and is 0 while EN is 0; update after every input change
  logic [7:0] q_model = 8'h00;
  task automatic latch_model();
    if (en_drv !== 1'b1) q_model = 8'h00;
    else if (STB === 1'b1) q_model = D;
  endtask

  // the behavioural model: all outputs as one vector, in the order of `got`, from the
  // latched code d
  function automatic logic [75:0] model(input logic [7:0] d, input logic en, fast, rng);
    logic [15:0] fs, cs;
    logic enn, enw, fsta;
    fs   = en ? (16'b1 << (d[3:0] ^ {4{d[4]}})) : 16'b0;   // folded fine code
    cs   = en ? (16'b1 << d[7:4]) : 16'b0;
    enn  = en & rng;
    enw  = en & ~rng;
    fsta = en & fast;
    return {fs, ~fs, cs, ~cs, enn, ~enn, enw, ~enw, en, ~en, fsta, ~fsta};
  endfunction

  wire [75:0] got = {FS, FSB, CS, CSB, ENN, ENNB, ENW, ENWB, ENA, ENAB, FSTA, FSTAB};
  localparam logic [75:0] POWER_DOWN = {16'h0000, 16'hffff, 16'h0000, 16'hffff,
                                        1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1};

  integer failures = 0, x_outputs = 0, vectors = 0, resets = 0;

  task automatic apply(input int v);
    logic [75:0] want;
    {en_drv, FAST, RNG, STB, D} = v[11:0];
    #SETTLE;
    latch_model();
    want = model(q_model, en_drv, FAST, RNG);
    vectors++;
    if (got !== want) begin
      failures++;
      if (failures <= 10)
        $display("FAIL vector D %h EN %b FAST %b RNG %b STB %b (code %h): got %h want %h", D, EN,
                 FAST, RNG, STB, q_model, got, want);
    end
  endtask

  task automatic reset_case(input string what, input logic [75:0] level = POWER_DOWN);
    int unknown = 0;
    #SETTLE;
    resets++;
    for (int i = 0; i < 76; i++)
      if (got[i] !== 1'b0 && got[i] !== 1'b1) unknown++;
    x_outputs += unknown;
    if (unknown > 0)
      $display("FAIL reset (%s): %0d unknown outputs, got %h", what, unknown, got);
    // known outputs must sit at their level (power-down, unless the case says)
    for (int i = 0; i < 76; i++)
      if ((got[i] === 1'b0 || got[i] === 1'b1) && got[i] !== level[i]) begin
        failures++;
        $display("FAIL reset (%s): output bit %0d is %b, expected %b", what, i, got[i],
                 level[i]);
        break;
      end
  endtask

  initial begin
    // power-up: nothing drives the pins
    en_drv = 1'bz; D = 8'bz; FAST = 1'bz; RNG = 1'bz; STB = 1'bz;
    reset_case("power-up, EN undriven, D FAST RNG STB undriven");
    D = 8'bx; FAST = 1'bx; RNG = 1'bx; STB = 1'bx;
    reset_case("power-up, EN undriven, D FAST RNG STB unknown");
    en_drv = 1'b0;
    reset_case("EN low, D FAST RNG STB unknown");

    // exhaustive, in counting order, then in the order v * 1237 mod 4096 (odd: a permutation)
    for (int v = 0; v < 4096; v++) apply(v);
    for (int v = 0; v < 4096; v++) apply((v * 1237) % 4096);

    // power-down again from an enabled state
    en_drv = 1'b1; D = 8'hb7; FAST = 1'b1; RNG = 1'b1; STB = 1'b1;
    #SETTLE;
    en_drv = 1'b0; D = 8'bx; FAST = 1'bx; RNG = 1'bx; STB = 1'bx;
    reset_case("EN low after enabled, D FAST RNG STB unknown");
    // wake with the latch closed: the code is the cleared one, whatever D is
    FAST = 1'b1; RNG = 1'b1; STB = 1'b0;
    #SETTLE;
    en_drv = 1'b1;
    reset_case("wake with STB low, D unknown: code 0", model(8'h00, 1'b1, 1'b1, 1'b1));
    en_drv = 1'b1; D = 8'h4c; FAST = 1'b0; RNG = 1'b0; STB = 1'b1;
    #SETTLE;
    en_drv = 1'bz; D = 8'bz; FAST = 1'bz; RNG = 1'bz; STB = 1'bz;
    reset_case("EN undriven after enabled, D FAST RNG STB undriven");

    $display("vectors = %0d", vectors);
    $display("resets = %0d", resets);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $display("end of bench");
    $finish;
  end
endmodule
