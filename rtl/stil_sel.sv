// stil_sel: select logic of the STIL DAC.
//
// The code passes a latch: with EN=1 and STB=1 it is transparent, with STB=0 it holds the
// code it had when STB fell, and in power-down (EN=0) it is cleared to 0. With EN=1 and
// the latched code q: FS one-hot at q[3:0] XOR {4{q[4]}} (fine select, folded: design
// review D6), CS one-hot at q[7:4] (coarse select), FSB/CSB their complements; RNG=1 turns the narrow
// range's reference switch on (ENN=1, ENNB=0), RNG=0 the wide one (ENW=1,
// ENWB=0); ENA/ENAB and FSTA/FSTAB are the buffered enable and fast-mode pairs
// for the analog blocks.
// With EN=0 (power-down) every select and switch is off with known levels,
// whatever D, FAST and RNG are: FS=CS=0, FSB=CSB=all ones, ENN=ENW=0,
// ENNB=ENWB=1, ENA=0, ENAB=1, FSTA=0, FSTAB=1.
//
// The code latch (design review E2): the bits of D may reach the DAC at different
// times. While they disagree the decoder sees codes that are neither the old nor the new
// one (15 -> 16 with D[3:0] 1 ns ahead of D4 passes through 0), and the folded fine
// select swings to another tap for that time: 2.1 LSB at OUT (narrow, fast, tt). A
// decoder cannot tell a short-lived code from a new one without a delay longer than
// the skew on every select, so the code is taken into eight kit latches (dlhr_1, Q and
// Q_N) on a strobe: STB low holds the code while D changes, in any order and with any
// skew; STB high passes it, every bit at once (the eight latches open on one net). The
// datasheet states the timing: D stable from t_su before STB rises until t_h after it
// falls. With STB held at 1 the latch is transparent and D's bits must change together,
// as before. Power-down clears the latches through RESET_B (the buffered EN), so that
// the code is known in power-down and at wake whatever D and STB were.
//
// Input gating (design review R8): the first gate of every D, FAST, RNG and STB
// input is a kit NAND2 with the buffered EN on its B input, which drives the
// series NMOS next to VSS and one of the parallel PMOS. With EN=0 that NMOS is
// off and the PMOS holds the output high, so a mid-rail input draws no crowbar
// current. EN itself enters through a kept buffer (the pin has a weak
// pull-down, stil_enpd, outside this block).
//
// Power-down leakage: the logic's share of the power-down budget is 0.3 uA at
// ff_hot (1.26 V, 85 C), where a minimum kit inverter leaks 1.4 nA with its
// NMOS off and 4.5 nA with its PMOS off, a buf_4 20 nA, and a NAND2 with both
// inputs low 0.5 nA (schematic runs). A first version, decoded by synthesis
// with buf_4/inv_4 drivers, drew 0.88 uA; with buf_1/inv_1 drivers 0.41 uA.
// So the decode is written here as kit gates, each chosen so that in
// power-down its off network is a series stack: every gate whose output is 0
// in power-down is a NOR whose inputs are then 1, every gate whose output is 1
// is a NAND (or an inverter whose NMOS is off). Every cell is kept, so
// synthesis cannot rebuild the logic into another power-down state;
// tests/logic/tb_stil_sel.sv checks the function against a behavioural model.
//
// Drivers:
//   FS: each drives 16 fine TG gates (16 x 3 um NMOS since design review D6,
//   about 0.1 pF with the wire; 0.2 pF at the first 6 um): nor2_2 (two 2.24 um
//   PMOS in series, about 3 ns into 0.2 pF).
//   FSB: 16 x 0.5 um PMOS gates (about 25 fF with the wire): inv_1 from FS.
//   CS/CSB: one coarse TG each (4 um NMOS, 6 um PMOS): nor4_1 (the break-before-
//   make gate below) / inv_1.
//   ENN/ENNB/ENW/ENWB (reference switches), ENA/ENAB, FSTA/FSTAB (the analog
//   blocks' switches): nor2_1 / inv_1 / nand2_1 (ENA nor2_2, below); they
//   change only at wake or on a mode change, where tens of ns are allowed.

module stil_sel (
    input  logic [7:0]  D,
    input  logic        EN,
    input  logic        FAST,
    input  logic        RNG,
    input  logic        STB,
    output logic [15:0] FS,
    output logic [15:0] FSB,
    output logic [15:0] CS,
    output logic [15:0] CSB,
    output logic        ENN,
    output logic        ENNB,
    output logic        ENW,
    output logic        ENWB,
    output logic        ENA,
    output logic        ENAB,
    output logic        FSTA,
    output logic        FSTAB
);

  // EN first through a kept buffer, then a tree that keeps every net within the
  // library's fanout of 8 (default_max_fanout of the kit's Liberty): en_b (the
  // root: three buffers, three inverters, ENAB's two pins) feeds en_ba (first gates
  // of D[4:0], FAST and RNG: 7 pins), en_bb (first gates of D[7:5] and STB and the
  // four predecode NAND3s: 8) and en_bc (the latches' RESET_B: 8); the complements,
  // 1 in power-down, are en_na (the eight dg NORs), en_nb (the four fold NORs, ENN,
  // ENW, FSTA: 7) and en_nc (ENA's two pins). In power-down each buffer's PMOS and
  // each inverter's NMOS is off: about 4.5 and 1.4 nA at ff_hot.
  logic en_b, en_ba, en_bb, en_bc, en_na, en_nb, en_nc;
  (* keep *) sg13g2_buf_1 u_en_buf (.X(en_b),  .A(EN));
  (* keep *) sg13g2_buf_1 u_en_ba  (.X(en_ba), .A(en_b));
  (* keep *) sg13g2_buf_1 u_en_bb  (.X(en_bb), .A(en_b));
  (* keep *) sg13g2_buf_1 u_en_bc  (.X(en_bc), .A(en_b));
  (* keep *) sg13g2_inv_1 u_en_na  (.Y(en_na), .A(en_b));
  (* keep *) sg13g2_inv_1 u_en_nb  (.Y(en_nb), .A(en_b));
  (* keep *) sg13g2_inv_1 u_en_nc  (.Y(en_nc), .A(en_b));

  // First gates: NAND2 with EN on B (series NMOS next to VSS).
  // d_n = ~(D & EN): 1 in power-down.
  logic [7:0] d_n;
  logic       fast_n, rng_n;
  for (genvar i = 0; i < 8; i++) begin : g_din
    if (i < 5) begin : g_a
      (* keep *) sg13g2_nand2_1 u_nand (.Y(d_n[i]), .A(D[i]), .B(en_ba));
    end else begin : g_b
      (* keep *) sg13g2_nand2_1 u_nand (.Y(d_n[i]), .A(D[i]), .B(en_bb));
    end
  end
  (* keep *) sg13g2_nand2_1 u_fast_nand (.Y(fast_n), .A(FAST), .B(en_ba));
  (* keep *) sg13g2_nand2_1 u_rng_nand (.Y(rng_n), .A(RNG), .B(en_ba));

  // Gated true bits dg = D & EN = ~(d_n | ~EN): 0 in power-down, both NOR
  // inputs 1 (PMOS stack off).
  logic [7:0] dg;
  for (genvar i = 0; i < 8; i++) begin : g_dg
    (* keep *) sg13g2_nor2_1 u_nor (.Y(dg[i]), .A(d_n[i]), .B(en_na));
  end

  // The strobe: stb_n = ~(STB & EN), first gate as above; the latches' GATE is
  // stb_g = STB & EN (inv_1 into eight GATE pins, about 15 fF), 0 in power-down.
  logic stb_n, stb_g;
  (* keep *) sg13g2_nand2_1 u_stb_nand (.Y(stb_n), .A(STB), .B(en_bb));
  (* keep *) sg13g2_inv_1   u_stb_g    (.Y(stb_g), .A(stb_n));

  // The code latches: ql = latched dg (Q), qn = its complement (Q_N), from one cell each
  // so that every bit leaves its latch at the same time when STB rises. Cleared in
  // power-down (RESET_B = en_bc): ql = 0, qn = 1, the levels dg and d_n had there, so
  // every gate below keeps its power-down state and its off stack.
  logic [7:0] ql, qn;
  for (genvar i = 0; i < 8; i++) begin : g_lat
    (* keep *) sg13g2_dlhr_1 u_lat (.Q(ql[i]), .Q_N(qn[i]), .D(dg[i]), .GATE(stb_g),
                                    .RESET_B(en_bc));
  end

  // Folded fine code (design review D6): f = q[3:0] XOR {4{q[4]}}, so that on an
  // odd coarse group the fine code runs down. The decoder's odd buses are wired
  // alike (tools/gen_tgarray.py): across every coarse boundary (15/16, 31/32, ...)
  // the fine select then stays put and only the coarse select changes, so no bus
  // swings by 15 LSB and gives its charge to the ladder. With q the latched code
  // (ql = q & EN, qn its complement),
  //   fn = ~(f & EN) = XNOR(ql[i], ql[4]) = ~((ql[i] & qn[4]) | (qn[i] & ql[4])),
  // an a22oi that is 1 in power-down with each NMOS branch a stack with an off
  // device, and fg = f & EN = ~(fn | ~EN), a NOR whose inputs are then both 1.
  // Here from the latches: ql and qn are complements at every EN (both 0/1 in
  // power-down), and ql[i] and ql[4] leave latches of one kind on one GATE net, so when
  // the latches open on a new code f holds but for their few tens of ps; FS's nor2_2
  // into 0.1 pF does not pass so short a pulse.
  logic [7:0] fn, fg;
  for (genvar i = 0; i < 4; i++) begin : g_fold
    (* keep *) sg13g2_a22oi_1 u_fn (.Y(fn[i]), .A1(ql[i]), .A2(qn[4]), .B1(qn[i]), .B2(ql[4]));
    (* keep *) sg13g2_nor2_1  u_fg (.Y(fg[i]), .A(fn[i]), .B(en_nb));
  end
  assign fn[7:4] = qn[7:4];
  assign fg[7:4] = ql[7:4];

  // Predecode, active low: pn[g][j] = ~(f[2g+1:2g] == j & EN), 1 in
  // power-down. Group 0: f[1:0], 1: f[3:2], 2: q[5:4], 3: q[7:6].
  // j = 0 would see fn = 11 in power-down, so EN enters its NAND3.
  logic [3:0] pn [4];
  for (genvar g = 0; g < 4; g++) begin : g_pre
    (* keep *) sg13g2_nand3_1 u_p0 (.Y(pn[g][0]), .A(fn[2*g+1]), .B(fn[2*g]), .C(en_bb));
    (* keep *) sg13g2_nand2_1 u_p1 (.Y(pn[g][1]), .A(fn[2*g+1]), .B(fg[2*g]));
    (* keep *) sg13g2_nand2_1 u_p2 (.Y(pn[g][2]), .A(fg[2*g+1]),  .B(fn[2*g]));
    (* keep *) sg13g2_nand2_1 u_p3 (.Y(pn[g][3]), .A(fg[2*g+1]),  .B(fg[2*g]));
  end

  // Break before make on the coarse select (design review D6). Each coarse
  // predecode line pn[2][j], pn[3][j] also runs through a chain of CS_STAGES kit
  // gates with all inputs tied, alternately nor4 and nand4, to pc[g][CS_STAGES][j]. A
  // falling pn (a coarse select being made) passes only through the stacks of
  // four (the nor4's PMOS, the nand4's NMOS): about 0.47 ns a stage at ss_cold,
  // 0.26 ns at ff_hot (schematic runs, each stage loaded by the next); a rising
  // pn (a select being broken) passes through the parallel devices, about
  // 0.03 ns a stage. In power-down pn = 1, so the nor4 outputs are 0 with every
  // input 1 and the nand4 outputs 1 with every input 0: each off network is a
  // stack of four.
  localparam int CS_STAGES = 4;
  logic [3:0] pc [2:3][CS_STAGES+1];
  for (genvar g = 2; g < 4; g++) begin : g_cdly
    for (genvar j = 0; j < 4; j++) begin : g_line
      assign pc[g][0][j] = pn[g][j];
      for (genvar i = 0; i < CS_STAGES; i++) begin : g_stage
        if (i % 2 == 0) begin : g_nor
          (* keep *) sg13g2_nor4_1 u_d (.Y(pc[g][i+1][j]), .A(pc[g][i][j]), .B(pc[g][i][j]),
                                        .C(pc[g][i][j]), .D(pc[g][i][j]));
        end else begin : g_nand
          (* keep *) sg13g2_nand4_1 u_d (.Y(pc[g][i+1][j]), .A(pc[g][i][j]), .B(pc[g][i][j]),
                                         .C(pc[g][i][j]), .D(pc[g][i][j]));
        end
      end
    end
  end

  // Selects: FS[k] = (f == k) & EN, CS[s] = (q[7:4] == s) & EN.
  // CS[s] is a nor4 of its two predecode lines and their delayed copies: it falls
  // as soon as either line rises (break), and rises only when both delayed copies
  // have fallen (make), after FS has settled (FS from nor2_2 into 0.2 pF, the
  // first decoder's load: 90 % of VDD about 1.8 ns after its inputs at ss_cold,
  // 1.0 ns at ff_hot; less into today's 0.1 pF). With the folded fine code a
  // one-LSB step across a coarse boundary changes no fine select; the delay
  // still orders the two levels on larger code steps.
  for (genvar k = 0; k < 16; k++) begin : g_sel
    (* keep *) sg13g2_nor2_2 u_fs  (.Y(FS[k]),  .A(pn[0][k % 4]), .B(pn[1][k / 4]));
    (* keep *) sg13g2_inv_1  u_fsb (.Y(FSB[k]), .A(FS[k]));
    (* keep *) sg13g2_nor4_1 u_cs  (.Y(CS[k]),  .A(pn[2][k % 4]), .B(pn[3][k / 4]),
                                    .C(pc[2][CS_STAGES][k % 4]), .D(pc[3][CS_STAGES][k / 4]));
    (* keep *) sg13g2_inv_1  u_csb (.Y(CSB[k]), .A(CS[k]));
  end

  // Range switches: ENN = RNG & EN, ENW = ~RNG & EN = ~(ENN | ~EN).
  (* keep *) sg13g2_nor2_1  u_enn   (.Y(ENN),   .A(rng_n), .B(en_nb));
  (* keep *) sg13g2_inv_1   u_ennb  (.Y(ENNB),  .A(ENN));
  (* keep *) sg13g2_nor2_1  u_enw   (.Y(ENW),   .A(ENN),   .B(en_nb));
  (* keep *) sg13g2_inv_1   u_enwb  (.Y(ENWB),  .A(ENW));
  // Enable and fast-mode pairs for the analog blocks.
  // ENA: nor2_2, as nor2_1 slewed 2.69 ns into its load at the slow corner
  // against the library's 2.51 ns (the stock flow's report)
  (* keep *) sg13g2_nor2_2  u_ena   (.Y(ENA),   .A(en_nc), .B(en_nc));
  (* keep *) sg13g2_nand2_1 u_enab  (.Y(ENAB),  .A(en_b),  .B(en_b));
  (* keep *) sg13g2_nor2_1  u_fsta  (.Y(FSTA),  .A(fast_n), .B(en_nb));
  (* keep *) sg13g2_inv_1   u_fstab (.Y(FSTAB), .A(FSTA));

endmodule
