// ------------------------------------------------------------------------------
// tb_bcd_cal.sv: self-checking bench of the calibration sequencer
// ------------------------------------------------------------------------------
// Around the packed top bcd_cal: a behavioural DAC of known cell errors (LSB)
// and a comparator with an offset x (a current, LSB): CMP = 1 when
// I(OUTP) < I(OUTN) + x, evaluated 5 ns after a falling CLKC edge with STB
// high; with STB low CMP holds, as the comparator's latch does.
// Expected codes come from a direct scan over all codes, not from a SAR, so
// the search is checked against an independent reading of datasheet section 5.
// Fixed seeds. Last line: "N passed, N failed"; exit code 1 on any failure.

`timescale 1ns/1ps

module tb_bcd_cal;

  // ---------------------------------------------------------------- DUT
  logic         clkc = 1'b0, rst_n = 1'b0, navg = 1'b0, cmp = 1'b0;
  logic [124:0] dout;
  bcd_cal dut (.din({cmp, navg, rst_n, clkc}), .dout(dout));

  wire        cal    = dout[0];
  wire [22:0] en     = dout[23:1];
  wire [74:0] trim_m = dout[98:24];
  wire [6:0]  trim_r = dout[105:99];
  wire [15:0] rnd    = dout[121:106];
  wire        done   = dout[122];
  wire        err    = dout[123];
  wire        stb    = dout[124];

  always #50 clkc = ~clkc;      // CLKC 10 MHz, rising edges at 100 ns k + 50

  function automatic int tm(input int k);
    return trim_m[5*k +: 5];
  endfunction

  // ------------------------------------------------- DAC and comparator
  // Cell currents in LSB (datasheet section 6): reference 44 + 0.3125
  // TRIM_R, MSB 59 + 0.3125 TRIM_M, rounding unit 0.15625, binary cells
  // 2^j, dummy 1; each plus its error.
  real e_ref, e_m[15], e_b[6], e_d, x_off, sigma;
  int  mode;                    // 0 DAC, 1 stuck 0, 2 stuck 1, 3 pattern
  logic [15:0] pattern;         // mode 3: CMP of cycle c is pattern[c % 16]
  int  cyc;                     // strobed falling edges since release
  int  seed;

  localparam int M_DAC = 0, M_ST0 = 1, M_ST1 = 2, M_PAT = 3;

  function automatic real i_ref(input int code, input bit r);
    return 44.0 + e_ref + 0.3125 * code + (r ? 0.15625 : 0.0);
  endfunction
  function automatic real i_msb(input int k, input int code, input bit r);
    return 59.0 + e_m[k] + 0.3125 * code + (r ? 0.15625 : 0.0);
  endfunction
  function automatic real i_bin(input int j);
    return (2.0 ** j) + e_b[j];
  endfunction
  function automatic real bin_total();
    real s = 1.0 + e_d;
    for (int j = 0; j < 6; j++) s += i_bin(j);
    return s;
  endfunction

  // Output currents while CAL = 1: every enabled cell but the reference
  // steers to OUTP (latched D or CAL = 1), the reference to OUTN.
  function automatic real i_outp();
    real s = 0.0;
    for (int k = 0; k < 15; k++) if (en[k]) s += i_msb(k, tm(k), rnd[k]);
    for (int j = 0; j < 6; j++) if (en[16+j]) s += i_bin(j);
    if (en[22]) s += 1.0 + e_d;
    return s;
  endfunction
  function automatic real i_outn();
    return en[15] ? i_ref(trim_r, rnd[15]) : 0.0;
  endfunction

  always @(negedge clkc) if (stb === 1'b1) begin : cmp_model
    int c;
    real n;
    c = cyc;
    cyc = cyc + 1;
    n = 0.0;
    if (sigma > 0.0) n = sigma * $dist_normal(seed, 0, 100000) / 100000.0;
    #5;                          // Q valid within 5 ns (the logic's header (rtl/bcd_cal.sv))
    case (mode)
      M_ST0:   cmp = 1'b0;
      M_ST1:   cmp = 1'b1;
      M_PAT:   cmp = pattern[c % 16];
      default: cmp = (i_outn() - i_outp() + x_off + n) > 0.0;
    endcase
  end

  // ------------------------------------------------- expected codes
  int exp_r, exp_m[15];
  bit exp_end;                  // a search ended at code 0 or full scale
  real ref_final;

  task automatic expect_codes();
    real b;
    int c_r;
    b = bin_total();
    // step 3, rounding unit on: keep while CMP = 0, i.e.
    // REF(c) + RND - BIN + x <= 0; the code found plus one, held at 127
    c_r = 0;
    for (int c = 0; c < 128; c++)
      if (i_ref(c, 1) - b + x_off <= 0.0) c_r = c;
    exp_r = (c_r == 127) ? 127 : c_r + 1;
    exp_end = (c_r == 0 || c_r == 127);
    expect_msb(exp_r);
  endtask

  // step 4 against the reference at code r, rounding unit on: keep while
  // CMP = 1, i.e. REF_final - (MSB(c) + RND) + x > 0; the code found plus
  // one, held at 31
  task automatic expect_msb(input int r);
    int c_m;
    ref_final = i_ref(r, 0);
    for (int k = 0; k < 15; k++) begin
      c_m = 0;
      for (int c = 0; c < 32; c++)
        if (ref_final - i_msb(k, c, 1) + x_off > 0.0) c_m = c;
      exp_m[k] = (c_m == 31) ? 31 : c_m + 1;
      if (c_m == 0 || c_m == 31) exp_end = 1;
    end
  endtask

  // ------------------------------------------------- schedule monitor
  // Edge numbers as in bcd_cal.sv: E0 = first rising edge after release.
  int  edge_n;                  // -1 before E0
  bit  mon_on;
  int  nn;                      // N of the running case
  int  sched_err;
  int  done_edge;
  int  n_stb;                   // edges after which STB was high
  int  tr_saved, tm_saved[15];
  string first_err;

  function automatic int ref_end();   return 16 + 7 * nn; endfunction
  function automatic int cell_start(input int k);
    return ref_end() + k * (2 + 5 * nn);
  endfunction
  function automatic int cell_end(input int k);
    return cell_start(k) + 2 + 5 * nn;
  endfunction

  task automatic sched_fail(input string s);
    if (sched_err == 0) first_err = $sformatf("E%0d: %s", edge_n, s);
    sched_err++;
  endtask

  always @(posedge clkc) begin
    #1;
    if (mon_on && rst_n) begin
      edge_n = edge_n + 1;
      begin
        logic [22:0] en_x;
        logic [15:0] rnd_x;
        logic        cal_x, stb_x;
        int          fin;
        fin = cell_end(14);
        // RND: only the searching cell's rounding unit, through its search
        if (edge_n < ref_end()) begin
          en_x = 23'h7F8000; rnd_x = 16'h8000; cal_x = 1'b1;
        end else if (edge_n < fin) begin
          int k;
          k = (edge_n - ref_end()) / (2 + 5 * nn);
          en_x  = (23'h1 << k) | 23'h008000;
          rnd_x = 16'h1 << k;
          cal_x = 1'b1;
        end else begin
          en_x = 23'h3F7FFF; rnd_x = 16'h0000; cal_x = 1'b0;
        end
        if (en !== en_x)   sched_fail($sformatf("EN %h, expected %h", en, en_x));
        if (rnd !== rnd_x) sched_fail($sformatf("RND %h, expected %h", rnd, rnd_x));
        if (cal !== cal_x) sched_fail($sformatf("CAL %b", cal));
        // STB: high after E(n) when the sample at E(n+1) is used
        stb_x = (edge_n >= 16 && edge_n < ref_end());
        for (int k = 0; k < 15; k++)
          if (edge_n >= cell_start(k) + 2 && edge_n < cell_end(k)) stb_x = 1'b1;
        if (stb !== stb_x) sched_fail($sformatf("STB %b, expected %b", stb, stb_x));
        if (stb === 1'b1) n_stb++;
        if (done !== (edge_n >= fin + 16)) sched_fail($sformatf("DONE %b", done));
        if (done === 1'b1 && done_edge < 0) done_edge = edge_n;
        // TRIM_R: mid code until its first decision (E17), frozen from the
        // edge that ends its search
        if (edge_n < 17 && trim_r !== 7'd64) sched_fail("TRIM_R left 64 early");
        if (edge_n == ref_end()) tr_saved = trim_r;
        if (edge_n > ref_end() && trim_r != tr_saved)
          sched_fail("TRIM_R moved after its search");
        for (int k = 0; k < 15; k++) begin
          if (edge_n < cell_start(k) + 3 && tm(k) != 16)
            sched_fail($sformatf("TRIM_M%0d left 16 early", k));
          if (edge_n == cell_end(k)) tm_saved[k] = tm(k);
          if (edge_n > cell_end(k) && tm(k) != tm_saved[k])
            sched_fail($sformatf("TRIM_M%0d moved after its search", k));
        end
      end
    end
  end

  // ------------------------------------------------- cases
  int n_pass = 0, n_fail = 0;

  task automatic report(input string name, input bit ok, input string info);
    $display("%s  %s  %s", ok ? "PASS" : "FAIL", name, info);
    if (ok) n_pass++; else n_fail++;
  endtask

  function automatic bit is_reset_state();
    return cal === 1'b1 && stb === 1'b0 && en === 23'h0 && trim_m === {15{5'd16}} &&
           trim_r === 7'd64 && rnd === 16'h0 && done === 1'b0 &&
           err === 1'b0;
  endfunction

  // Reset, release 30 ns after a rising edge (setup to the next one), run
  // to DONE or 2000 edges. Returns with DONE checked and the monitor's
  // results in sched_err / done_edge.
  task automatic run_cal(input bit n16);
    @(posedge clkc); #10;
    rst_n = 1'b0;
    navg  = n16;
    nn    = n16 ? 16 : 1;
    #200;
    @(posedge clkc); #30;
    edge_n = -1; sched_err = 0; done_edge = -1; cyc = 0; first_err = ""; n_stb = 0;
    mon_on = 1'b1;
    rst_n  = 1'b1;
    for (int i = 0; i < 2000 && done !== 1'b1; i++) @(posedge clkc);
    #2;
    mon_on = 1'b0;
  endtask

  function automatic bit codes_match();
    bit ok = (trim_r == exp_r);
    for (int k = 0; k < 15; k++) if (tm(k) != exp_m[k]) ok = 0;
    return ok;
  endfunction

  function automatic string codes_str();
    string s = $sformatf("TR=%0d TM=", trim_r);
    for (int k = 0; k < 15; k++) s = {s, $sformatf("%0d%s", tm(k), k < 14 ? "," : "")};
    return s;
  endfunction
  function automatic string exp_str();
    string s = $sformatf("TR=%0d TM=", exp_r);
    for (int k = 0; k < 15; k++) s = {s, $sformatf("%0d%s", exp_m[k], k < 14 ? "," : "")};
    return s;
  endfunction

  function automatic string sched_str();
    string s = "";
    if (sched_err != 0) s = {" schedule: ", first_err};
    return s;
  endfunction

  function automatic bit any_end_code();
    return exp_end;
  endfunction

  // One calibration against the DAC model; checks codes, ERR, cycle count
  // and the schedule. Returns 1 when all hold.
  task automatic dac_case(input string name, input bit n16, output bit ok);
    int cyc_x;
    cyc_x = n16 ? 1374 : 144;
    mode = M_DAC;
    expect_codes();
    run_cal(n16);
    ok = codes_match() && done === 1'b1 && err === any_end_code() &&
         done_edge == cyc_x && sched_err == 0 && n_stb == 82 * (n16 ? 16 : 1);
    report(name, ok, $sformatf("N=%0d got %s expected %s ERR=%b DONE at E%0d, %0d strobes%s",
           n16 ? 16 : 1, codes_str(), exp_str(), err, done_edge, n_stb,
           sched_str()));
  endtask

  task automatic set_errors(input int s, input real msb_sigma, input real ref_err);
    seed = s;
    e_ref = ref_err;
    for (int k = 0; k < 15; k++) e_m[k] = msb_sigma * $dist_normal(seed, 0, 100000) / 100000.0;
    for (int j = 0; j < 6; j++) e_b[j] = 0.01 * (2.0 ** j) * $dist_normal(seed, 0, 100000) / 100000.0;
    e_d = 0.013;
  endtask

  bit ok;
  int codes0[15], codes_x[15];
  real r1;

  initial begin
    mode = M_DAC; x_off = 0.0; sigma = 0.0; pattern = 16'h0; cyc = 0;
    mon_on = 1'b0; edge_n = -1; nn = 1; done_edge = -1;

    // 1. small, exactly known errors, no offset
    e_ref = 0.37; e_d = -0.021;
    for (int k = 0; k < 15; k++) e_m[k] = 0.29 * (k - 7) + 0.013;
    for (int j = 0; j < 6; j++) e_b[j] = 0.011 * (j - 2.5);
    dac_case("known errors A", 0, ok);
    dac_case("known errors A", 1, ok);

    // 2. mismatch-like errors, fixed seeds, MSB sigma 0.83 LSB (Budgets)
    for (int s = 1; s <= 3; s++) begin
      set_errors(1000 + s, 0.83, -2.3 + 1.7 * s);
      dac_case($sformatf("random errors seed %0d", 1000 + s), 0, ok);
      set_errors(1000 + s, 0.83, -2.3 + 1.7 * s);
      dac_case($sformatf("random errors seed %0d", 1000 + s), 1, ok);
    end

    // 3. comparator offset cancels: MSB codes with x = +-4.3 LSB equal those
    //    with x = 0 within one step (the rounding), reference code moves
    for (int nx = 0; nx < 2; nx++) begin
      real xs;
      xs = nx ? -4.3 : 4.3;
      for (int n16 = 0; n16 < 2; n16++) begin
        bit same;
        int mx;
        set_errors(2001, 0.83, 0.7);
        x_off = 0.0;
        dac_case($sformatf("offset reference x=0"), n16, ok);
        for (int k = 0; k < 15; k++) codes0[k] = tm(k);
        x_off = xs;
        dac_case($sformatf("offset x=%0.1f LSB", xs), n16, ok);
        same = 1; mx = 0;
        for (int k = 0; k < 15; k++) begin
          int d;
          d = tm(k) - codes0[k];
          if (d < 0) d = -d;
          if (d > mx) mx = d;
          if (d > 1) same = 0;
        end
        report($sformatf("offset x=%0.1f cancels", xs), ok && same,
               $sformatf("N=%0d largest MSB code change %0d step(s)", n16 ? 16 : 1, mx));
        x_off = 0.0;
      end
    end

    // 4. every MSB cell's final current within one trim step of the binary
    //    group (MSB_k = BIN + r1 + r2k, datasheet section 5)
    set_errors(3001, 0.83, -1.1);
    x_off = 2.2;
    dac_case("residues", 0, ok);
    begin
      real worst;
      worst = 0.0;
      for (int k = 0; k < 15; k++) begin
        real d;
        d = i_msb(k, tm(k), 0) - bin_total();
        if (d < 0) d = -d;
        if (d > worst) worst = d;
      end
      report("residues within one step", ok && worst <= 0.3125,
             $sformatf("largest |MSB_k - BIN| = %0.4f LSB", worst));
    end
    x_off = 0.0;

    // 5. a cell beyond the trim range: its search ends at code 0 (code 1
    //    after it), ERR = 1, DONE = 1
    set_errors(4001, 0.3, 0.0);
    e_m[9] = 6.0;               // 65 LSB + trim > 64 LSB even at code 0
    dac_case("cell 9 out of range (ERR expected)", 0, ok);
    report("ERR on out-of-range cell", ok && err === 1'b1 && tm(9) == 1,
           $sformatf("ERR=%b TM9=%0d", err, tm(9)));

    // 6. CMP stuck at 0 and at 1: ERR and DONE both rise; a search that
    //    ends at code 0 leaves code 1, one at full scale stays there
    for (int n16 = 0; n16 < 2; n16++) begin
      mode = M_ST0;
      run_cal(n16);
      ok = done === 1'b1 && err === 1'b1 && trim_r == 127 && sched_err == 0 &&
           done_edge == (n16 ? 1374 : 144);
      for (int k = 0; k < 15; k++) if (tm(k) != 1) ok = 0;
      report("CMP stuck at 0", ok, $sformatf("N=%0d %s DONE=%b ERR=%b at E%0d",
             n16 ? 16 : 1, codes_str(), done, err, done_edge));
      mode = M_ST1;
      run_cal(n16);
      ok = done === 1'b1 && err === 1'b1 && trim_r == 1 && sched_err == 0 &&
           done_edge == (n16 ? 1374 : 144);
      for (int k = 0; k < 15; k++) if (tm(k) != 31) ok = 0;
      report("CMP stuck at 1", ok, $sformatf("N=%0d %s DONE=%b ERR=%b at E%0d",
             n16 ? 16 : 1, codes_str(), done, err, done_edge));
    end
    mode = M_DAC;

    // 7. tie rule at N = 16: a comparator giving exactly 8 of 16 ones in
    //    every window (any 16 consecutive cycles of a 16-periodic pattern)
    //    decides CMP = 0: TRIM_R bits kept (127), TRIM_M bits dropped (0,
    //    code 1 after the search). 9 of 16 decides CMP = 1: the opposite
    //    codes.
    mode = M_PAT;
    pattern = 16'b0110_1001_1001_0110;   // 8 ones
    run_cal(1);
    ok = done === 1'b1 && err === 1'b1 && trim_r == 127 && sched_err == 0;
    for (int k = 0; k < 15; k++) if (tm(k) != 1) ok = 0;
    report("tie 8 of 16 counts as CMP = 0", ok, codes_str());
    pattern = 16'b0110_1001_1101_0110;   // 9 ones
    run_cal(1);
    ok = done === 1'b1 && err === 1'b1 && trim_r == 1 && sched_err == 0;
    for (int k = 0; k < 15; k++) if (tm(k) != 31) ok = 0;
    report("9 of 16 counts as CMP = 1", ok, codes_str());
    mode = M_DAC;

    // 8. noise at N = 16 (sigma 0.25 LSB a comparison, fixed seed): codes
    //    within one step of the noiseless ones, the MSB codes' against the
    //    reference code found (a reference one step off moves them all)
    set_errors(5001, 0.83, 0.4);
    expect_codes();
    sigma = 0.25;
    seed = 77;
    run_cal(1);
    begin
      int mx;
      mx = trim_r - exp_r; if (mx < 0) mx = -mx;
      ok = mx <= 1 && done === 1'b1 && done_edge == 1374 && sched_err == 0;
      expect_msb(trim_r);
      for (int k = 0; k < 15; k++) if (tm(k) - exp_m[k] > 1 || exp_m[k] - tm(k) > 1) ok = 0;
      report("noise 0.25 LSB at N = 16, seed 77", ok,
             $sformatf("got %s noiseless %s", codes_str(), exp_str()));
    end
    sigma = 0.0;

    // 9. reset pulsed mid-calibration (step 4, cell 4 at N = 1): reset
    //    state at once (asynchronous), then a clean full calibration
    set_errors(6001, 0.83, 1.3);
    expect_codes();
    @(posedge clkc); #10;
    rst_n = 1'b0; nn = 1; navg = 1'b0;
    #200;
    @(posedge clkc); #30;
    edge_n = -1; sched_err = 0; done_edge = -1; cyc = 0; mon_on = 1'b1;
    rst_n = 1'b1;
    repeat (56) @(posedge clkc);
    #37;                         // between edges, mid cell 4's search
    begin
      bit mid_ok, rs_ok;
      string pre_s;
      mid_ok = cal === 1'b1 && en[4] === 1'b1 && rnd === 16'h0010;
      pre_s = $sformatf("before: CAL=%b EN=%h RND=%h", cal, en, rnd);
      mon_on = 1'b0;
      rst_n = 1'b0;
      #1;
      rs_ok = is_reset_state();
      report("reset mid-calibration: reset state at once", mid_ok && rs_ok,
             $sformatf("%s; 1 ns after RST_N fell: CAL=%b EN=%h TR=%0d RND=%h DONE=%b ERR=%b",
                       pre_s, cal, en, trim_r, rnd, done, err));
      #150;
      @(posedge clkc); #1;
      ok = is_reset_state();
      @(posedge clkc); #30;
      edge_n = -1; sched_err = 0; done_edge = -1; cyc = 0; mon_on = 1'b1;
      rst_n = 1'b1;
      for (int i = 0; i < 2000 && done !== 1'b1; i++) @(posedge clkc);
      #2;
      mon_on = 1'b0;
      ok = ok && codes_match() && done_edge == 144 && sched_err == 0 && err === 1'b0;
      report("reset mid-calibration: clean restart", ok,
             $sformatf("got %s expected %s DONE at E%0d%s", codes_str(), exp_str(),
                       done_edge, sched_str()));
    end

    // 10. reset asserted on a rising edge itself, during the wait
    @(posedge clkc); #10; rst_n = 1'b0; #200;
    @(posedge clkc); #30; rst_n = 1'b1;
    repeat (5) @(posedge clkc);
    rst_n = 1'b0;
    #1;
    report("reset at a rising edge", is_reset_state(), "");
    #300;

    $display("%0d passed, %0d failed", n_pass, n_fail);
    // run with `vvp -N`: $stop then exits with code 1
    if (n_fail != 0) $stop(0);
    $finish(0);
  end

endmodule
