`timescale 1ns / 1ps

// teak_sar: the calibration sequencer of teak_buffer_trim.
//
// On a rising edge of cal it searches the 6-bit trim code t, MSB first, with
// the amplifier as its own integrating comparator (teak_cal). Each bit takes
// 7 clocks:
//   follow     2 clocks  en low: the loop closed through fb, the trial code T
//                        on the DAC; out settles to in + r(T)
//   integrate  4 clocks  en high: inn on in, out ramps at gm1 r / Cc; the
//                        first two clocks at T, the last two at T - 1
//   decide     1 clock   en and latch high: the latch compares out with in
// cmp, registered at the clock edge that ends the decide clock, keeps the
// trial bit (1, out > in) or clears it (0).
//
// Integrating two clocks at T and two at T - 1 makes the decision the sign of
// r(T) + r(T - 1): the residual half an LSB below the trial code. The search
// thus ends on the code of least |residual| (within the latch's error), not
// on the last code whose residual is still positive, which can be a whole
// LSB off. T is the decided bits, the trial bit set and the lower bits clear,
// so T - 1 is the decided bits with the trial bit clear and the lower bits
// set: the DAC code adjacent below T.
//
// After the sixth decision en stays low, done rises and t holds until the
// next cal, a reset or power-down. Counting the first clock edge that sees
// cal high as edge 1, the search starts at edge 3 (two synchroniser flops,
// one edge detector), runs 6 x 7 = 42 clocks, and done rises at edge 45:
// 44 to 45 us after cal at the 1 MHz clock.
//
// Safe state: rst_n low or pdb low clears en, latch and done and sets the mid
// code 100000 at once, with no clock edge (asynchronous). A calibration that
// either interrupts ends without done; a new cal is needed after. The cal
// synchroniser is set to 1 in that state, so a cal held high through it, or
// raised during it, starts nothing: cal must be seen low at a clock edge
// after the release before its rising edge counts. At the first clock edge
// after the release only cal_s1 can take a value other than its reset value,
// and its metastability is what the synchroniser absorbs, so the release
// needs no reset synchroniser of its own.
//
// Every output is a flip-flop output: no glitch reaches teak_cal or teak_trim.

module teak_sar (
    input  logic       clk,
    input  logic       rst_n,   // logic reset, active low, asynchronous
    input  logic       pdb,     // power-down, active low, asynchronous
    input  logic       cal,     // a rising edge starts a calibration
    input  logic       cmp,     // teak_cal's latch: 1 when out > in
    output logic       en,      // high: integrate and decide (inn on in)
    output logic       latch,   // high: the decide clock
    output logic [5:0] t,       // trim code, offset-binary, t[0] the LSB
    output logic       done     // high once the code is final
);

  localparam logic [5:0] MID = 6'b100000;  // untrimmed, balanced code

  // clock of the bit cycle: 0-1 follow, 2-3 integrate at T, 4-5 integrate
  // at T - 1, 6 decide
  localparam logic [2:0] PH_INTEGRATE = 3'd2;
  localparam logic [2:0] PH_BELOW = 3'd4;
  localparam logic [2:0] PH_DECIDE = 3'd6;

  // one asynchronous clear for reset and power-down
  logic arst_n;
  assign arst_n = rst_n & pdb;

  // cal: two synchroniser flops and the previous value for the edge
  logic cal_s1, cal_s2, cal_s3;
  logic start;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      {cal_s1, cal_s2, cal_s3} <= 3'b111;
    end else begin
      {cal_s1, cal_s2, cal_s3} <= {cal, cal_s1, cal_s2};
    end
  end

  assign start = cal_s2 & ~cal_s3;

  // search state
  logic       busy;   // a calibration is running
  logic [2:0] ph;     // clock of the bit cycle
  logic [5:0] mask;   // the trial bit, one-hot
  logic [5:0] sar;    // T: decided bits and the trial bit

  logic       busy_d, done_d, en_d, latch_d;
  logic [2:0] ph_d;
  logic [5:0] mask_d, sar_d, t_d;

  always_comb begin
    busy_d = busy;
    done_d = done;
    ph_d   = ph;
    mask_d = mask;
    sar_d  = sar;
    if (!busy) begin
      // a rising edge of cal while busy is ignored: only here does it count
      if (start) begin
        busy_d = 1'b1;
        done_d = 1'b0;
        ph_d   = 3'd0;
        mask_d = MID;
        sar_d  = MID;
      end
    end else if (ph != PH_DECIDE) begin
      ph_d = ph + 3'd1;
    end else begin
      // end of the decide clock: keep or clear the trial bit, try the next
      ph_d   = 3'd0;
      sar_d  = (cmp ? sar : sar & ~mask) | (mask >> 1);
      mask_d = mask >> 1;
      if (mask_d == 6'd0) begin
        busy_d = 1'b0;
        done_d = 1'b1;
      end
    end
    en_d    = busy_d && ph_d >= PH_INTEGRATE;
    latch_d = busy_d && ph_d == PH_DECIDE;
    // T - 1 over the second half of the integration and the decide clock
    t_d     = (busy_d && ph_d >= PH_BELOW) ? ((sar_d & ~mask_d) | (mask_d - 6'd1)) : sar_d;
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      busy  <= 1'b0;
      done  <= 1'b0;
      ph    <= 3'd0;
      mask  <= 6'd0;
      sar   <= MID;
      en    <= 1'b0;
      latch <= 1'b0;
      t     <= MID;
    end else begin
      busy  <= busy_d;
      done  <= done_d;
      ph    <= ph_d;
      mask  <= mask_d;
      sar   <= sar_d;
      en    <= en_d;
      latch <= latch_d;
      t     <= t_d;
    end
  end

endmodule
