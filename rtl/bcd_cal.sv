// ------------------------------------------------------------------------------
// bcd_cal.sv: power-up calibration sequencer
// ------------------------------------------------------------------------------
// Every output is a flop that changes on the rising CLKC edge; CMP is sampled
// on the rising edge (the comparator decided in the low phase before it).
//
// Cycle count. E0 is the first rising CLKC edge with RST_N high; E(n) the
// n-th rising edge after it. With N comparisons a bit (N = 1 or 16):
//   E0                      cells 15..22 enabled, RND[15] = 1
//   E1 .. E16               16 wait cycles; no decision is used
//   E17 .. E(16+7N)         TRIM_R decisions, N a bit, MSB first, with
//                           RND[15] = 1 from E0; at E(16+7N) TRIM_R takes
//                           the code found plus one, RND[15] = 0, and cell 0
//                           is swapped in with RND[0] = 1
//   cell k, swapped in at S = E(16+7N+k(2+5N)): S+1, S+2 settle (2 cycles),
//                           S+3 .. S+2+5N TRIM_M decisions; at S+2+5N
//                           TRIM_M takes the code found plus one, RND[k] = 0,
//                           and cell k+1 (with RND[k+1] = 1) or, after cell
//                           14, normal operation with CAL = 0 is swapped in
//   16 cycles later         DONE = 1 (and ERR)
// so DONE rises at E(16 + 7N + 15(2 + 5N) + 16): E144 at N = 1, E1374 at
// N = 16 (datasheet section 5). STB is high from the edge before each used
// sample to that sample's edge (E16 .. E(16+7N), and S+2 .. S+2+5N for each
// cell), so the comparator decides only in the low CLKC phases whose result
// the logic takes.
//
// Hazard: RST_N asserts asynchronously at any time, but its release is taken
// at the next rising edge with no synchronizer: it must be released with
// setup time to CLKC.

// verilator lint_off DECLFILENAME
module bcd_cal_core (
  input  logic        clkc,
  input  logic        rst_n,
  input  logic        navg,     // 0: N = 1, 1: N = 16 comparisons a bit
  input  logic        cmp,      // 1 when I(OUTP) < I(OUTN) (the IP's interface)
  output logic        cal,
  output logic        stb,      // strobe: the comparator decides this cycle
  output logic [22:0] en,
  output logic [74:0] trim_m,   // cell k: trim_m[5k+4:5k]
  output logic [6:0]  trim_r,
  output logic [15:0] rnd,
  output logic        done,
  output logic        err
);

  // Enable patterns (cell index of datasheet section 4: 0..14 MSB,
  // 15 reference, 16..21 binary, 22 dummy).
  localparam logic [22:0] EN_PARK = 23'h000000;
  // steps 2-3: reference (to OUTN)
  // against the binary group and the dummy (to OUTP)
  localparam logic [22:0] EN_REF  = 23'h7F8000;
  // step 5: MSB and binary cells on,
  // reference and dummy parked
  localparam logic [22:0] EN_NORM = 23'h3F7FFF;
  // mid codes (step 1): 16 = 64 LSB for a MSB cell, 64 = 64 LSB for the
  // reference (datasheet section 6). They are also the first SAR trial, so no extra cycle is
  // needed to load it.
  localparam logic [4:0]  TM_MID  = 5'd16;
  localparam logic [6:0]  TR_MID  = 7'd64;

  typedef enum logic [2:0] {
    ST_RESET,   // step 1, held until the first rising edge after release
    ST_WAIT,    // step 2: 16 cycles
    ST_REFS,    // step 3: SAR on TRIM_R
    ST_SETTLE,  // step 4: 2 cycles after the swap to cell k
    ST_CELLS,   // step 4: SAR on cell k's TRIM_M
    ST_FINAL,   // step 5: 16 cycles with CAL = 0
    ST_DONE
  } state_t;

  state_t      st;
  logic [3:0]  cnt;      // wait / settle cycles
  logic [2:0]  bitn;     // bit under trial
  logic [3:0]  rep;      // comparison index within the bit, 0..N-1
  logic [4:0]  ones;     // CMP = 1 count within the bit, 0..16
  logic [3:0]  kcell;    // k of step 4
  logic        n16;      // NAVG latched at E0 (a change mid-search cannot
                         // split a majority)

  // Majority of this bit, counting the sample of this edge. N = 1: the
  // sample itself. N = 16: more than 8 ones; a tie (8 of 16) counts as
  // CMP = 0, the comparator's own polarity, so it cancels like an offset.
  logic [4:0] ones_now;
  logic       last_rep;
  logic       decision;
  assign ones_now = ones + {4'd0, cmp};
  assign last_rep = n16 ? (rep == 4'd15) : 1'b1;
  assign decision = n16 ? (ones_now > 5'd8) : cmp;

  // Search polarity (the IP's interface): step 3 keeps the trial TRIM_R bit on
  // CMP = 0 (reference on OUTN still below the binary group on OUTP);
  // step 4 keeps the trial TRIM_M bit on CMP = 1 (cell k on OUTP still below
  // the reference). Both keep the largest code c whose current plus the
  // rounding unit (half a step, on during the search) stays below its
  // target; code c + 1, with the rounding unit off, is then the code
  // nearest the target: the search rounds onto the trim codes themselves,
  // for which the cells are sized (datasheet section 5).
  logic [6:0] tr_next, tr_round;
  logic [4:0] tm_cur, tm_next, tm_round;
  assign tm_cur = trim_m[5*kcell +: 5];
  // c + 1, held at full scale: a search that ended at full scale (or at 0)
  // sets ERR
  assign tr_round = (tr_next == 7'd127) ? 7'd127 : tr_next + 7'd1;
  assign tm_round = (tm_next == 5'd31) ? 5'd31 : tm_next + 5'd1;

  always_comb begin
    tr_next = trim_r;
    tr_next[bitn] = ~decision;
    if (bitn != 3'd0) tr_next[bitn - 3'd1] = 1'b1;
    tm_next = tm_cur;
    tm_next[bitn] = decision;
    if (bitn != 3'd0) tm_next[bitn - 3'd1] = 1'b1;
  end

  // ERR: a search that ended at code 0 or full scale means a stuck
  // comparator or a trim out of range; DONE still rises.
  logic end_code;
  logic tr_end, tm_end;
  assign tr_end = (tr_next == 7'd0) || (tr_next == 7'd127);
  assign tm_end = (tm_next == 5'd0) || (tm_next == 5'd31);

  always_ff @(posedge clkc or negedge rst_n) begin
    if (!rst_n) begin
      // step 1: CAL = 1, all parked,
      // mid codes, RND = 0, DONE = ERR = 0
      st     <= ST_RESET;
      cnt    <= 4'd0;
      bitn   <= 3'd0;
      rep    <= 4'd0;
      ones   <= 5'd0;
      kcell  <= 4'd0;
      n16    <= 1'b0;
      end_code <= 1'b0;
      cal    <= 1'b1;
      stb    <= 1'b0;
      en     <= EN_PARK;
      trim_m <= {15{TM_MID}};
      trim_r <= TR_MID;
      rnd    <= 16'd0;
      done   <= 1'b0;
      err    <= 1'b0;
    end else begin
      case (st)
        ST_RESET: begin
          // E0, step 2: enable now the
          // configuration that step 3 compares, so the 16 cycles cover both
          // bias start-up and its settling
          en  <= EN_REF;
          rnd <= 16'h8000;   // the reference's rounding unit, on through its search
          n16 <= navg;
          cnt <= 4'd0;
          st  <= ST_WAIT;
        end
        ST_WAIT: begin
          // E1..E16
          if (cnt == 4'd15) begin
            st   <= ST_REFS;
            stb  <= 1'b1;
            bitn <= 3'd6;
            rep  <= 4'd0;
            ones <= 5'd0;
          end else cnt <= cnt + 4'd1;
        end
        ST_REFS: begin
          if (!last_rep) begin
            rep  <= rep + 4'd1;
            ones <= ones_now;
          end else begin
            trim_r <= tr_next;
            rep    <= 4'd0;
            ones   <= 5'd0;
            if (bitn != 3'd0) bitn <= bitn - 3'd1;
            else begin
              // step 3 done: the code found plus one, rounding unit off;
              // step 4 for k = 0:
              // binary group and dummy parked, cell 0 to OUTP with its
              // rounding unit on, reference stays on OUTN
              trim_r  <= tr_round;
              if (tr_end) end_code <= 1'b1;
              rnd     <= 16'h0001;
              stb     <= 1'b0;
              kcell   <= 4'd0;
              en      <= 23'h008001;
              cnt     <= 4'd0;
              st      <= ST_SETTLE;
            end
          end
        end
        ST_SETTLE: begin
          // 2 cycles after each swap
          if (cnt == 4'd1) begin
            st   <= ST_CELLS;
            stb  <= 1'b1;
            bitn <= 3'd4;
            rep  <= 4'd0;
            ones <= 5'd0;
          end else cnt <= cnt + 4'd1;
        end
        ST_CELLS: begin
          if (!last_rep) begin
            rep  <= rep + 4'd1;
            ones <= ones_now;
          end else begin
            trim_m[5*kcell +: 5] <= tm_next;
            rep  <= 4'd0;
            ones <= 5'd0;
            if (bitn != 3'd0) bitn <= bitn - 3'd1;
            else begin
              // the code found plus one, rounding unit off
              trim_m[5*kcell +: 5] <= tm_round;
              if (tm_end) end_code <= 1'b1;
              rnd        <= 16'h0000;
              stb        <= 1'b0;
              cnt        <= 4'd0;
              if (kcell == 4'd14) begin
                // step 5: normal
                // operation; the bias recovers for 16 cycles
                cal <= 1'b0;
                en  <= EN_NORM;
                st  <= ST_FINAL;
              end else begin
                kcell <= kcell + 4'd1;
                en    <= (23'h000001 << (kcell + 4'd1)) | 23'h008000;
                rnd   <= 16'h0001 << (kcell + 4'd1);
                st    <= ST_SETTLE;
              end
            end
          end
        end
        ST_FINAL: begin
          if (cnt == 4'd15) begin
            done <= 1'b1;
            err  <= end_code;
            st   <= ST_DONE;
          end else cnt <= cnt + 4'd1;
        end
        default: ;  // ST_DONE: hold until the next reset
      endcase
    end
  end

endmodule

// Packed top of the IP's interface: din = {CMP, NAVG, RST_N, CLKC};
// dout = {STB, ERR, DONE, RND[15:0], TRIM_R[6:0], TRIM_M[74:0], EN[22:0], CAL}.
module bcd_cal (
  input  logic [3:0]   din,
  output logic [124:0] dout
);
  logic        cal, stb, done, err;
  logic [22:0] en;
  logic [74:0] trim_m;
  logic [6:0]  trim_r;
  logic [15:0] rnd;

  bcd_cal_core u_core (
    .clkc(din[0]), .rst_n(din[1]), .navg(din[2]), .cmp(din[3]),
    .cal, .stb, .en, .trim_m, .trim_r, .rnd, .done, .err
  );

  assign dout = {stb, err, done, rnd, trim_r, trim_m, en, cal};
endmodule

// Top for the d_cosim library only (Makefile, target cosim); the
// macro VERILATOR is defined by that compiler alone, so synthesis and the Icarus
// bench see bcd_cal as the only top. The shim that
// `ngspice vlnggen` compiles in (verilator_shim.cpp, ngspice-45) takes no
// wide port of Verilator (over 64 bits: VL_OUTW, a compile error) and reads
// each output bit as (1 << i), an int, so a port wider than 31 bits loses
// or garbles its top bits. dout is therefore split into a 1-bit word (STB)
// and four 31-bit words; d_cosim lists the outputs word by word in
// declaration order, each word MSB first, so the instance's output list is
// dout[124] down to dout[0] and its input list din[3] down to din[0].
// Start-up: the compiled model is two-state and starts with every flop at 0
// and RST_N already low, so it sees no falling RST_N edge and would show
// all-zero outputs (CAL = 0, trims 0) until the first clock. Here the
// outputs show the reset state from the first evaluation, and the core is
// held in reset through the first rising CLKC edge, where it takes that
// state for real; from then on RST_N acts alone. So a bench must run CLKC
// for at least one cycle before it releases RST_N. (d_cosim itself holds
// every output at 0 at the operating point and first runs the model at the
// first time step: the reset state reaches the nodes after its delay.)
`ifdef VERILATOR
module bcd_cal_cosim (
  input  logic [3:0]  din,
  output logic        dout4,    // dout[124]
  output logic [30:0] dout3,    // dout[123:93]
  output logic [30:0] dout2,    // dout[92:62]
  output logic [30:0] dout1,    // dout[61:31]
  output logic [30:0] dout0     // dout[30:0]
);
  // reset state of step 1 (datasheet section 5), in the
  // dout map: STB, ERR, DONE, RND = 0, TRIM_R = 64, TRIM_M = 16, EN = 0, CAL = 1
  localparam logic [124:0] DOUT_RESET =
    {1'b0, 1'b0, 1'b0, 16'h0000, 7'd64, {15{5'd16}}, 23'h000000, 1'b1};

  logic         armed;          // 0 until the first rising CLKC edge
  logic [124:0] dout_core, dout;

  always_ff @(posedge din[0]) armed <= 1'b1;

  bcd_cal u_cal (.din({din[3], din[2], din[1] & armed, din[0]}),
                 .dout(dout_core));

  assign dout = armed ? dout_core : DOUT_RESET;
  assign {dout4, dout3, dout2, dout1, dout0} = dout;
endmodule
`endif
