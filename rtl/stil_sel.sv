// ============================================================================
// stil_sel.sv: select logic, code latch and power-down gating
// ============================================================================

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
    output logic        FSTAB,
    output logic        NRW,     // the narrow flag, to stil_blank
    input  logic        NRWD     // its copy from stil_blank, late on its fall
);

  // ---- enable tree ----
  // EN's fall races the latches' data (D & EN) against their gate (STB & EN). The strobe's
  // gate takes en_b, the earliest buffered EN, and the whole data path takes en_late, a
  // delay cell behind it, so that with STB high the latches close before their data falls
  // and power-down keeps the code.
  logic en_b, en_late, en_data, en_data_n, en_range_n;
  logic en_ba, en_bb, en_na, en_nb, en_nc;
  (* keep *) sg13g2_buf_1         u_en_buf     (.X(en_b),       .A(EN));
  (* keep *) sg13g2_dlygate4sd3_1 u_en_delay   (.X(en_late),    .A(en_b));     // about 0.4 ns
  (* keep *) sg13g2_buf_1         u_en_data    (.X(en_data),    .A(en_late));  // D first gates: 8
  (* keep *) sg13g2_inv_1         u_en_data_n  (.Y(en_data_n),  .A(en_late));  // D data gates: 8
  (* keep *) sg13g2_inv_1         u_en_range_n (.Y(en_range_n), .A(en_late));  // RNG data gate
  (* keep *) sg13g2_buf_1         u_en_ba      (.X(en_ba),      .A(en_b));     // code output gates: 8
  (* keep *) sg13g2_buf_1         u_en_bb      (.X(en_bb),      .A(en_b));     // range, FAST, predecode, ENAB: 8
  (* keep *) sg13g2_inv_1         u_en_na      (.Y(en_na),      .A(en_b));     // code output gates: 8
  (* keep *) sg13g2_inv_1         u_en_nb      (.Y(en_nb),      .A(en_b));     // fold, ENN, ENW, FSTA: 7
  (* keep *) sg13g2_inv_1         u_en_nc      (.Y(en_nc),      .A(en_b));     // ENA, wide: 3

  // ---- first gates ----
  logic [7:0] d_n;
  logic       fast_n, rng_n, stb_n;
  for (genvar i = 0; i < 8; i++) begin : g_din
    (* keep *) sg13g2_nand2_1 u_nand (.Y(d_n[i]), .A(D[i]), .B(en_data));
  end
  (* keep *) sg13g2_nand2_1 u_rng_nand  (.Y(rng_n),  .A(RNG),  .B(en_late));
  (* keep *) sg13g2_nand2_1 u_fast_nand (.Y(fast_n), .A(FAST), .B(en_bb));
  (* keep *) sg13g2_nand2_1 u_stb_nand  (.Y(stb_n),  .A(STB),  .B(en_b));

  // ---- latch data ----
  logic [7:0] dg;
  logic       range_data;
  for (genvar i = 0; i < 8; i++) begin : g_dg
    (* keep *) sg13g2_nor2_1 u_nor (.Y(dg[i]), .A(d_n[i]), .B(en_data_n));
  end
  (* keep *) sg13g2_nor2_1 u_range_data (.Y(range_data), .A(rng_n), .B(en_range_n));

  // ---- latches ----
  // One GATE net for all nine: every bit and the range leave their latches at once.
  // Nine pins against the library's fanout of 8.
  logic       stb_g;
  logic [7:0] held;
  logic       range_held;
  (* keep *) sg13g2_inv_1 u_stb_g (.Y(stb_g), .A(stb_n));
  for (genvar i = 0; i < 8; i++) begin : g_lat
    (* keep *) sg13g2_dlhq_1 u_lat (.Q(held[i]), .D(dg[i]), .GATE(stb_g));
  end
  (* keep *) sg13g2_dlhq_1 u_range_lat (.Q(range_held), .D(range_data), .GATE(stb_g));

  // ---- output gating ----
  // ql = held & EN, qn = its complement
  logic [7:0] ql, qn;
  for (genvar i = 0; i < 8; i++) begin : g_hold
    (* keep *) sg13g2_nand2_1 u_qn (.Y(qn[i]), .A(held[i]), .B(en_ba));
    (* keep *) sg13g2_nor2_1  u_ql (.Y(ql[i]), .A(qn[i]),   .B(en_na));
  end

  // ---- folded fine code ----
  // fn = ~(f & EN), fg = f & EN, f = q[3:0] XOR {4{q[4]}}
  logic [7:0] fn, fg;
  for (genvar i = 0; i < 4; i++) begin : g_fold
    (* keep *) sg13g2_a22oi_1 u_fn (.Y(fn[i]), .A1(ql[i]), .A2(qn[4]), .B1(qn[i]), .B2(ql[4]));
    (* keep *) sg13g2_nor2_1  u_fg (.Y(fg[i]), .A(fn[i]), .B(en_nb));
  end
  assign fn[7:4] = qn[7:4];
  assign fg[7:4] = ql[7:4];

  // ---- predecode ----
  // pn[g][j] = ~((f[2g+1:2g] == j) & EN); EN enters j = 0, which would see fn = 11
  logic [3:0] pn [4];
  for (genvar g = 0; g < 4; g++) begin : g_pre
    (* keep *) sg13g2_nand3_1 u_p0 (.Y(pn[g][0]), .A(fn[2*g+1]), .B(fn[2*g]), .C(en_bb));
    (* keep *) sg13g2_nand2_1 u_p1 (.Y(pn[g][1]), .A(fn[2*g+1]), .B(fg[2*g]));
    (* keep *) sg13g2_nand2_1 u_p2 (.Y(pn[g][2]), .A(fg[2*g+1]),  .B(fn[2*g]));
    (* keep *) sg13g2_nand2_1 u_p3 (.Y(pn[g][3]), .A(fg[2*g+1]),  .B(fg[2*g]));
  end

  // ---- blanking after a narrow to wide change ----
  // The wide range's top string (10 kohm) recharges the ladder's taps in about 20 ns at tt,
  // and a coarse select made sooner showed SEL a tap 11 mV low. The narrow flag (1 in
  // power-down too) leaves on NRW for stil_blank, an RC delay on the ladder's own resistor,
  // late on its fall only (21-29 ns over the corners); while its copy NRWD still says narrow
  // after a change to wide, every coarse select is held open. A change to narrow is not
  // blanked: wide falls with it.
  logic range_n, range_g, narrow, wide;
  logic blank_n;
  (* keep *) sg13g2_nand2_1 u_range_n    (.Y(range_n),    .A(range_held), .B(en_bb));
  (* keep *) sg13g2_inv_1   u_range_g    (.Y(range_g),    .A(range_n));
  (* keep *) sg13g2_nor2_1  u_wide       (.Y(wide),       .A(range_held), .B(en_nc));
  (* keep *) sg13g2_inv_1   u_narrow     (.Y(narrow),     .A(wide));
  assign NRW = narrow;
  (* keep *) sg13g2_nand2_1 u_blank_n (.Y(blank_n), .A(wide), .B(NRWD));

  // ---- coarse make delay ----
  // tied nor4 / nand4 stages: slow through their stacks of four, fast through the rest
  localparam int CS_STAGES = 4;
  logic [3:0] pc [2:3][CS_STAGES+1];
  for (genvar g = 2; g < 4; g++) begin : g_cdly
    for (genvar j = 0; j < 4; j++) begin : g_line
      assign pc[g][0][j] = pn[g][j];
      for (genvar i = 0; i < CS_STAGES; i++) begin : g_stage
        if (i % 2 == 0) begin : g_nor
          (* keep *) sg13g2_nor4_1 u_d (.Y(pc[g][i+1][j]), .A(pc[g][i][j]), .B(pc[g][i][j]),
                                        .C(pc[g][i][j]), .D(pc[g][i][j]));
        end else if (i == CS_STAGES - 1) begin : g_last
          (* keep *) sg13g2_nand4_1 u_d (.Y(pc[g][i+1][j]), .A(pc[g][i][j]), .B(pc[g][i][j]),
                                         .C(pc[g][i][j]), .D(blank_n));
        end else begin : g_nand
          (* keep *) sg13g2_nand4_1 u_d (.Y(pc[g][i+1][j]), .A(pc[g][i][j]), .B(pc[g][i][j]),
                                         .C(pc[g][i][j]), .D(pc[g][i][j]));
        end
      end
    end
  end

  // ---- selects ----
  // CS breaks on either predecode line and makes on both delayed copies
  for (genvar k = 0; k < 16; k++) begin : g_sel
    (* keep *) sg13g2_nor2_2 u_fs  (.Y(FS[k]),  .A(pn[0][k % 4]), .B(pn[1][k / 4]));  // 0.2 pF
    (* keep *) sg13g2_inv_1  u_fsb (.Y(FSB[k]), .A(FS[k]));
    (* keep *) sg13g2_nor4_1 u_cs  (.Y(CS[k]),  .A(pn[2][k % 4]), .B(pn[3][k / 4]),
                                    .C(pc[2][CS_STAGES][k % 4]), .D(pc[3][CS_STAGES][k / 4]));
    (* keep *) sg13g2_inv_1  u_csb (.Y(CSB[k]), .A(CS[k]));
  end

  // ---- range switches ----
  // Make before break: each switch turns on with the held RNG and off only after its
  // delayed copy. With ENW following ENN's fall, a narrow to wide change left the ladder
  // without a top for a gate delay and SEL fell 17 LSB.
  logic range_late, range_late_n;
  (* keep *) sg13g2_dlygate4sd3_1 u_range_late (.X(range_late),   .A(range_g));
  (* keep *) sg13g2_inv_1         u_range_ln   (.Y(range_late_n), .A(range_late));
  (* keep *) sg13g2_a21oi_1 u_enn  (.Y(ENN),  .A1(range_n), .A2(range_late_n), .B1(en_nb));
  (* keep *) sg13g2_inv_1   u_ennb (.Y(ENNB), .A(ENN));
  (* keep *) sg13g2_a21oi_1 u_enw  (.Y(ENW),  .A1(range_g), .A2(range_late),   .B1(en_nb));
  (* keep *) sg13g2_inv_1   u_enwb (.Y(ENWB), .A(ENW));

  // ---- enable and fast-mode pairs ----
  (* keep *) sg13g2_nor2_2  u_ena   (.Y(ENA),   .A(en_nc),  .B(en_nc));  // nor2_1 slews 2.69 ns at ss
  (* keep *) sg13g2_nand2_1 u_enab  (.Y(ENAB),  .A(en_bb),  .B(en_bb));
  (* keep *) sg13g2_nor2_1  u_fsta  (.Y(FSTA),  .A(fast_n), .B(en_nb));
  (* keep *) sg13g2_inv_1   u_fstab (.Y(FSTAB), .A(FSTA));

endmodule
