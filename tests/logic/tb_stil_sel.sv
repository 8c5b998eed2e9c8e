// ============================================================================
// tb_stil_sel.sv: self-checking bench of the select logic
// ============================================================================
`timescale 1ns/10ps

module tb_stil_sel;
  parameter int SETTLE = 50;  // ns after each change, against a few ns of cell delays
  parameter int LONG = 1000;  // ns of a long power-down

  logic [7:0]  D;
  logic        FAST, RNG, STB;
  logic        en_drv;        // the EN pin's driver; 1'bz = undriven
  wire         EN;
  wire  [15:0] FS, FSB, CS, CSB;
  wire         ENN, ENNB, ENW, ENWB, ENA, ENAB, FSTA, FSTAB;
  wire         NRW, NRWD;

  assign EN = en_drv;
  pulldown (EN);              // stands for stil_enpd, the pin's weak pull-down
  assign #(2, 25) NRWD = NRW; // stands for stil_blank: 2 ns up, 25 ns down

  stil_sel dut (.D(D), .EN(EN), .FAST(FAST), .RNG(RNG), .STB(STB), .FS(FS), .FSB(FSB), .CS(CS),
                .CSB(CSB), .ENN(ENN), .ENNB(ENNB), .ENW(ENW), .ENWB(ENWB), .ENA(ENA),
                .ENAB(ENAB), .FSTA(FSTA), .FSTAB(FSTAB), .NRW(NRW), .NRWD(NRWD));

  // ---- behavioural model ----
  // The latches load D and RNG while EN and STB are 1 and hold them otherwise, through
  // power-down too; unknown from power-up until the first load.
  logic [7:0] code_model  = 8'bx;
  logic       range_model = 1'bx;
  task automatic latch_model();
    if (en_drv === 1'b1 && STB === 1'b1) begin
      code_model  = D;
      range_model = RNG;
    end
  endtask

  function automatic logic [75:0] model(input logic [7:0] code, input logic en, fast, range_held);
    logic [15:0] fs, cs;
    logic enn, enw, fsta;
    fs   = en ? (16'b1 << (code[3:0] ^ {4{code[4]}})) : 16'b0;
    cs   = en ? (16'b1 << code[7:4]) : 16'b0;
    enn  = en & range_held;
    enw  = en & ~range_held;
    fsta = en & fast;
    return {fs, ~fs, cs, ~cs, enn, ~enn, enw, ~enw, en, ~en, fsta, ~fsta};
  endfunction

  wire [75:0] got = {FS, FSB, CS, CSB, ENN, ENNB, ENW, ENWB, ENA, ENAB, FSTA, FSTAB};
  localparam logic [75:0] POWER_DOWN = {16'h0000, 16'hffff, 16'h0000, 16'hffff,
                                        1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1};

  integer failures = 0, x_outputs = 0, vectors = 0, resets = 0, cases = 0;

  // ---- exhaustive vectors ----
  // Data first, then STB, then EN, so that no step changes a latch's data with its gate.
  task automatic apply(input int v);
    logic [75:0] want;
    {FAST, RNG, D} = {v[10:9], v[7:0]};
    #SETTLE latch_model();
    STB = v[8];
    #SETTLE latch_model();
    en_drv = v[11];
    #SETTLE latch_model();
    want = model(code_model, en_drv, FAST, range_model);
    vectors++;
    if (got !== want) begin
      failures++;
      if (failures <= 10)
        $display("FAIL vector D %h EN %b FAST %b RNG %b STB %b (code %h range %b): got %h want %h",
                 D, EN, FAST, RNG, STB, code_model, range_model, got, want);
    end
  endtask

  // ---- directed checks ----
  task automatic expect_outputs(input string what, input logic [75:0] want);
    if (got !== want) begin
      failures++;
      $display("FAIL case (%s): got %h want %h", what, got, want);
    end
  endtask

  task automatic load(input logic [7:0] code, input logic range_in);
    en_drv = 1'b1; D = code; RNG = range_in; STB = 1'b0;
    #SETTLE STB = 1'b1;
    #SETTLE STB = 1'b0;
    #SETTLE;
  endtask

  task automatic pulse_strobe_low(input string what, input real width);
    cases++;
    FAST = 1'b1;
    load(8'h3c, 1'b0);
    D = 8'hc3; RNG = 1'b1;
    #SETTLE en_drv = 1'b0;
    #(width / 2) D = 8'h5a;
    #(width / 2);
    if (width > SETTLE) expect_outputs({what, ", in power-down"}, POWER_DOWN);
    en_drv = 1'b1;
    #SETTLE expect_outputs({what, ", after"}, model(8'h3c, 1'b1, 1'b1, 1'b0));
  endtask

  // STB is high while EN falls, then falls before EN rises.
  task automatic pulse_strobe_high(input string what, input real width);
    cases++;
    FAST = 1'b0; en_drv = 1'b1; STB = 1'b1; D = 8'h96; RNG = 1'b1;
    #SETTLE en_drv = 1'b0;
    #(width / 2) STB = 1'b0; D = 8'h69; RNG = 1'b0;
    #(width / 2);
    if (width > SETTLE) expect_outputs({what, ", in power-down"}, POWER_DOWN);
    en_drv = 1'b1;
    #SETTLE expect_outputs({what, ", after"}, model(8'h96, 1'b1, 1'b0, 1'b1));
  endtask

  task automatic power_down_levels(input logic [7:0] code, input logic range_in);
    cases++;
    FAST = 1'b1;
    load(code, range_in);
    en_drv = 1'b0;
    #SETTLE expect_outputs($sformatf("power-down holding %h range %b", code, range_in), POWER_DOWN);
    D = 8'bx; RNG = 1'bx; FAST = 1'bx; STB = 1'bx;
    #SETTLE expect_outputs($sformatf("power-down holding %h range %b, inputs unknown", code,
                                     range_in), POWER_DOWN);
    STB = 1'b0; FAST = 1'b1;
    #SETTLE en_drv = 1'b1;
    #SETTLE expect_outputs($sformatf("wake holding %h range %b", code, range_in),
                           model(code, 1'b1, 1'b1, range_in));
  endtask

  // ---- reset cases ----
  task automatic reset_case(input string what, input logic [75:0] level = POWER_DOWN);
    int unknown = 0;
    #SETTLE;
    resets++;
    for (int i = 0; i < 76; i++)
      if (got[i] !== 1'b0 && got[i] !== 1'b1) unknown++;
    x_outputs += unknown;
    if (unknown > 0)
      $display("FAIL reset (%s): %0d unknown outputs, got %h", what, unknown, got);
    for (int i = 0; i < 76; i++)
      if ((got[i] === 1'b0 || got[i] === 1'b1) && got[i] !== level[i]) begin
        failures++;
        $display("FAIL reset (%s): output bit %0d is %b, expected %b", what, i, got[i],
                 level[i]);
        break;
      end
  endtask

  initial begin
    // ---- power-up ----
    en_drv = 1'bz; D = 8'bz; FAST = 1'bz; RNG = 1'bz; STB = 1'bz;
    reset_case("power-up, EN undriven, D FAST RNG STB undriven");
    D = 8'bx; FAST = 1'bx; RNG = 1'bx; STB = 1'bx;
    reset_case("power-up, EN undriven, D FAST RNG STB unknown");
    en_drv = 1'b0;
    reset_case("EN low, D FAST RNG STB unknown");

    // the datasheet's start: EN high, then one STB pulse; the outputs are unknown between
    D = 8'ha5; FAST = 1'b0; RNG = 1'b1; STB = 1'b0;
    #SETTLE en_drv = 1'b1;
    #SETTLE STB = 1'b1;
    #SETTLE STB = 1'b0;
    code_model = 8'ha5; range_model = 1'b1;
    reset_case("EN high, one STB pulse", model(8'ha5, 1'b1, 1'b0, 1'b1));

    // ---- directed cases ----
    pulse_strobe_low("long EN-low pulse, STB low", LONG);
    pulse_strobe_low("1 ns EN-low pulse, STB low", 1.0);
    pulse_strobe_high("long EN-low pulse, STB high at EN's fall", LONG);
    pulse_strobe_high("1 ns EN-low pulse, STB high at EN's fall", 1.0);

    cases++;
    FAST = 1'b1; en_drv = 1'b1; STB = 1'b1; D = 8'h81; RNG = 1'b0;
    #SETTLE en_drv = 1'b0;
    #SETTLE D = 8'h18; RNG = 1'b1;
    #LONG en_drv = 1'b1;
    #SETTLE expect_outputs("long EN-low pulse, STB high throughout: the new code loads",
                           model(8'h18, 1'b1, 1'b1, 1'b1));

    cases++;
    load(8'h42, 1'b0);
    RNG = 1'b1;
    #SETTLE expect_outputs("RNG changed, STB low", model(8'h42, 1'b1, 1'b1, 1'b0));
    STB = 1'b1;
    #SETTLE STB = 1'b0;
    #SETTLE expect_outputs("RNG changed, then STB", model(8'h42, 1'b1, 1'b1, 1'b1));

    power_down_levels(8'h00, 1'b0);
    power_down_levels(8'hff, 1'b1);
    power_down_levels(8'h7e, 1'b0);

    // ---- exhaustive, in counting order, then in the order v * 1237 mod 4096 ----
    code_model = 8'h7e; range_model = 1'b0;
    for (int v = 0; v < 4096; v++) apply(v);
    for (int v = 0; v < 4096; v++) apply((v * 1237) % 4096);

    // ---- power-down and wake after the run ----
    en_drv = 1'b1; D = 8'hb7; FAST = 1'b1; RNG = 1'b1; STB = 1'b1;
    #SETTLE STB = 1'b0;
    #SETTLE en_drv = 1'b0;
    #SETTLE D = 8'bx; FAST = 1'bx; RNG = 1'bx; STB = 1'bx;
    reset_case("EN low after enabled, D FAST RNG STB unknown");
    FAST = 1'b1; RNG = 1'b0; STB = 1'b0;
    #SETTLE en_drv = 1'b1;
    reset_case("wake with STB low, D unknown: the held code", model(8'hb7, 1'b1, 1'b1, 1'b1));
    en_drv = 1'b1; D = 8'h4c; FAST = 1'b0; RNG = 1'b0; STB = 1'b1;
    #SETTLE en_drv = 1'bz; D = 8'bz; FAST = 1'bz; RNG = 1'bz; STB = 1'bz;
    reset_case("EN undriven after enabled, D FAST RNG STB undriven");

    $display("vectors = %0d", vectors);
    $display("resets = %0d", resets);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("x_outputs = %0d", x_outputs);
    $display("end of bench");
    $finish;
  end
endmodule
