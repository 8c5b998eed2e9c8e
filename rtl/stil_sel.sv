// stil_sel: select logic of the STIL DAC.
//
// Combinational. With EN=1: FS one-hot at D[3:0] (fine select), CS one-hot at
// D[7:4] (coarse select), FSB/CSB their complements; RNG=1 turns the narrow
// range's reference switch on (ENN=1, ENNB=0), RNG=0 the wide one (ENW=1,
// ENWB=0); ENA/ENAB and FSTA/FSTAB are the buffered enable and fast-mode pairs
// for the analog blocks.
// With EN=0 (power-down) every select and switch is off with known levels,
// whatever D, FAST and RNG are: FS=CS=0, FSB=CSB=all ones, ENN=ENW=0,
// ENNB=ENWB=1, ENA=0, ENAB=1, FSTA=0, FSTAB=1.
//
// Input gating (design review R8): the first gate of every D, FAST and RNG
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
//   FS: each drives 16 fine TG gates (16 x 6 um NMOS, about 0.2 pF with the
//   wire): nor2_2 (two 2.24 um PMOS in series, about 3 ns into 0.2 pF).
//   FSB: 16 x 0.5 um PMOS gates (about 25 fF with the wire): inv_1 from FS.
//   CS/CSB: one coarse TG each (about 10 fF): nor2_1 / inv_1.
//   ENN/ENNB/ENW/ENWB (reference switches), ENA/ENAB, FSTA/FSTAB (the analog
//   blocks' switches): nor2_1 / inv_1 / nand2_1; they change only at wake or
//   on a mode change, where tens of ns are allowed.

module stil_sel (
    input  logic [7:0]  D,
    input  logic        EN,
    input  logic        FAST,
    input  logic        RNG,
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

  // EN first through a kept buffer; en_n is its complement (1 in power-down).
  logic en_b, en_n;
  (* keep *) sg13g2_buf_1 u_en_buf (.X(en_b), .A(EN));
  (* keep *) sg13g2_inv_1 u_en_inv (.Y(en_n), .A(en_b));

  // First gates: NAND2 with EN on B (series NMOS next to VSS).
  // d_n = ~(D & EN): 1 in power-down.
  logic [7:0] d_n;
  logic       fast_n, rng_n;
  for (genvar i = 0; i < 8; i++) begin : g_din
    (* keep *) sg13g2_nand2_1 u_nand (.Y(d_n[i]), .A(D[i]), .B(en_b));
  end
  (* keep *) sg13g2_nand2_1 u_fast_nand (.Y(fast_n), .A(FAST), .B(en_b));
  (* keep *) sg13g2_nand2_1 u_rng_nand (.Y(rng_n), .A(RNG), .B(en_b));

  // Gated true bits dg = D & EN = ~(d_n | en_n): 0 in power-down, both NOR
  // inputs 1 (PMOS stack off).
  logic [7:0] dg;
  for (genvar i = 0; i < 8; i++) begin : g_dg
    (* keep *) sg13g2_nor2_1 u_nor (.Y(dg[i]), .A(d_n[i]), .B(en_n));
  end

  // Predecode, active low: pn[g][j] = ~(D[2g+1:2g] == j & EN), 1 in
  // power-down. Group 0: D[1:0], 1: D[3:2], 2: D[5:4], 3: D[7:6].
  // j = 0 would see d_n = 11 in power-down, so EN enters its NAND3.
  logic [3:0] pn [4];
  for (genvar g = 0; g < 4; g++) begin : g_pre
    (* keep *) sg13g2_nand3_1 u_p0 (.Y(pn[g][0]), .A(d_n[2*g+1]), .B(d_n[2*g]), .C(en_b));
    (* keep *) sg13g2_nand2_1 u_p1 (.Y(pn[g][1]), .A(d_n[2*g+1]), .B(dg[2*g]));
    (* keep *) sg13g2_nand2_1 u_p2 (.Y(pn[g][2]), .A(dg[2*g+1]),  .B(d_n[2*g]));
    (* keep *) sg13g2_nand2_1 u_p3 (.Y(pn[g][3]), .A(dg[2*g+1]),  .B(dg[2*g]));
  end

  // Break before make on the coarse select (design review D6). Each coarse
  // predecode line pn[2][j], pn[3][j] also runs through a chain of CS_STAGES kit
  // gates with all inputs tied, alternately nor4 and nand4, to pd[g][j]. A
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

  // Selects: FS[k] = (D[3:0] == k) & EN, CS[s] = (D[7:4] == s) & EN.
  // CS[s] is a nor4 of its two predecode lines and their delayed copies: it falls
  // as soon as either line rises (break), and rises only when both delayed copies
  // have fallen (make), after FS has settled (FS from nor2_2 into about 0.2 pF:
  // 90 % of VDD about 1.8 ns after its inputs at ss_cold, 1.0 ns at ff_hot).
  for (genvar k = 0; k < 16; k++) begin : g_sel
    (* keep *) sg13g2_nor2_2 u_fs  (.Y(FS[k]),  .A(pn[0][k % 4]), .B(pn[1][k / 4]));
    (* keep *) sg13g2_inv_1  u_fsb (.Y(FSB[k]), .A(FS[k]));
    (* keep *) sg13g2_nor4_1 u_cs  (.Y(CS[k]),  .A(pn[2][k % 4]), .B(pn[3][k / 4]),
                                    .C(pc[2][CS_STAGES][k % 4]), .D(pc[3][CS_STAGES][k / 4]));
    (* keep *) sg13g2_inv_1  u_csb (.Y(CSB[k]), .A(CS[k]));
  end

  // Range switches: ENN = RNG & EN, ENW = ~RNG & EN = ~(ENN | en_n).
  (* keep *) sg13g2_nor2_1  u_enn   (.Y(ENN),   .A(rng_n), .B(en_n));
  (* keep *) sg13g2_inv_1   u_ennb  (.Y(ENNB),  .A(ENN));
  (* keep *) sg13g2_nor2_1  u_enw   (.Y(ENW),   .A(ENN),   .B(en_n));
  (* keep *) sg13g2_inv_1   u_enwb  (.Y(ENWB),  .A(ENW));
  // Enable and fast-mode pairs for the analog blocks.
  (* keep *) sg13g2_nor2_1  u_ena   (.Y(ENA),   .A(en_n),  .B(en_n));
  (* keep *) sg13g2_nand2_1 u_enab  (.Y(ENAB),  .A(en_b),  .B(en_b));
  (* keep *) sg13g2_nor2_1  u_fsta  (.Y(FSTA),  .A(fast_n), .B(en_n));
  (* keep *) sg13g2_inv_1   u_fstab (.Y(FSTAB), .A(FSTA));

endmodule
