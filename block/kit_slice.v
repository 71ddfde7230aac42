// The pre-driver slice of ag_pdslice_2 rebuilt stage by stage from sg13g2_stdcell gates.
module kit_pdslice (GATE_P, GATE_N, DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N);
  output GATE_P, GATE_N;
  input DATA_IN, GLOBAL_EN, ODT_EN, BIT_CAL_P, BIT_CAL_N;

  wire odt_b, run_b, run;
  wire p_enable_b, p_enable, p_force_b, p_force;
  wire n_enable_b, n_force_b;
  wire p_allow, n_allow_b;
  wire p_ok_b, n_ok;
  wire p_replica, n_replica;

  // REPLICA GATING
  sg13g2_inv_1 odt_inv (.A(ODT_EN), .Y(odt_b));
  sg13g2_nand2_1 run_b_nand (.A(GLOBAL_EN), .B(odt_b), .Y(run_b));
  sg13g2_inv_1 run_inv (.A(run_b), .Y(run));

  // ENABLES
  sg13g2_nand2_1 p_enable_b_nand (.A(BIT_CAL_P), .B(GLOBAL_EN), .Y(p_enable_b));
  sg13g2_inv_1 p_enable_inv (.A(p_enable_b), .Y(p_enable));
  sg13g2_nand2_1 p_force_b_nand (.A(BIT_CAL_P), .B(ODT_EN), .Y(p_force_b));
  sg13g2_inv_1 p_force_inv (.A(p_force_b), .Y(p_force));
  sg13g2_nand2_1 n_enable_b_nand (.A(BIT_CAL_N), .B(GLOBAL_EN), .Y(n_enable_b));
  sg13g2_nand2_1 n_force_b_nand (.A(BIT_CAL_N), .B(ODT_EN), .Y(n_force_b));

  // GATE_P DRIVER
  // The kit has no three-high AND-OR-invert, so p_enable and n_ok are merged ahead of the driver
  // and DATA_IN keeps an input of its own. GATE_P then turns off through the DATA_IN and p_force
  // PMOS in series, as ours does, and only the turn-on waits for the extra AND. Drive 2 gives
  // 2.24 um in each of the two PMOS, against our 3.0 um, for the 40 fF of a leg.
  sg13g2_and2_1 p_allow_and (.A(p_enable), .B(n_ok), .X(p_allow));
  sg13g2_a21oi_2 gate_p_aoi (.A1(DATA_IN), .A2(p_allow), .B1(p_force), .Y(GATE_P));

  // GATE_N DRIVER
  // Same split for GATE_N, which turns off through the DATA_IN and n_force_b NMOS in series.
  // The kit has o21ai only at drive 1 (0.74 um NMOS against our 1.2 um), which is enough for the
  // 16 fF of a leg.
  sg13g2_or2_1 n_allow_b_or (.A(n_enable_b), .B(p_ok_b), .X(n_allow_b));
  sg13g2_o21ai_1 gate_n_oai (.A1(DATA_IN), .A2(n_allow_b), .B1(n_force_b), .Y(GATE_N));

  // SENSING
  sg13g2_nand2_1 p_sense_nand (.A(GATE_P), .B(p_replica), .Y(p_ok_b));
  sg13g2_nor2_1 n_sense_nor (.A(GATE_N), .B(n_replica), .Y(n_ok));

  // REPLICAS
  // DATA_IN sits at the rail end of each stack, where it sits in the driver that the stack copies.
  sg13g2_nor2_1 p_replica_nor (.A(DATA_IN), .B(run_b), .Y(p_replica));
  sg13g2_nand2_1 n_replica_nand (.A(run), .B(DATA_IN), .Y(n_replica));

  // REPLICA LOADS
  // p_replica_nor has half the PMOS width of gate_p_aoi and n_replica_nand the NMOS width of
  // gate_n_oai, so the loads stand for 60 fF and 24 fF scaled the same way, with margin. One
  // inv_16 input (43.5 fF at typ) keeps each replica 30 % or more behind its driver at those
  // loads. The outputs are left open.
  sg13g2_inv_16 p_load_inv (.A(p_replica), .Y());
  sg13g2_inv_16 n_load_inv (.A(n_replica), .Y());
endmodule
