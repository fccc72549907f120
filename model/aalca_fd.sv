// ---------------------------------------------------------------------------
// aalca_fd.sv: timed real-number model of the differential amplifier
// ---------------------------------------------------------------------------
// aalca's equations on each half, a differential input pair, and a first-order common-mode loop. Time is
// stepped at STEP_NS by forward Euler. The defaults are round values of the schematic's first cut at tt;
// the model bench (bench/model_fd.py) fits every parameter at each corner from block runs.
// P side: VINP through Cin to INN, Cf from INN to VOUTP. N side: VINN through Cin to INP, Cf to VOUTN.
`timescale 1ns/1ps

module aalca_fd #(
  // op-amp, differential, fast mode (MODE high)
  parameter real A0_FAST   = 8.8e3,     // A0     open-loop differential DC gain
  parameter real GM1_FAST  = 240e-6,    // gm1    one input device, S
  parameter real P2_FAST   = 120e6,     // p2     second pole, Hz
  parameter real Z_FAST    = -5e9,      // z      zero, Hz (negative: right half-plane)
  parameter real I5_FAST   = 50e-6,     // I5     tail current, A
  parameter real I7_FAST   = 67e-6,     // I7     one second stage's current, A
  parameter real EN_FAST   = 18e-9,     // en     white input noise density at VINP, V/sqrt(Hz)
  parameter real FCM_FAST  = 9e6,       // fcm    common-mode loop crossover, Hz
  // op-amp, slow mode (MODE low)
  parameter real A0_SLOW   = 1.0e4,
  parameter real GM1_SLOW  = 95e-6,
  parameter real P2_SLOW   = 48e6,
  parameter real Z_SLOW    = 1.4e9,
  parameter real I5_SLOW   = 12.5e-6,
  parameter real I7_SLOW   = 17e-6,
  parameter real EN_SLOW   = 28e-9,
  parameter real FCM_SLOW  = 4e6,
  // capacitors, F
  parameter real CC        = 0.52e-12,  // Cc     Miller capacitor, each side
  parameter real CIN       = 2.0e-12,   // Cin    input capacitor
  parameter real CF        = 0.5e-12,   // Cf     feedback capacitor
  parameter real CP        = 0.12e-12,  // Cp     op-amp input to ground
  parameter real CW        = 25e-15,    // Cw     VINP or VINN pin to ground
  parameter real CL        = 1.0e-12,   // CL     output load, each side
  // source, switch and levels
  parameter real RS        = 5.0e3,     // Rs     column source and reference, ohm
  parameter real RON       = 810.0,     // Ron    reset switch, ohm
  parameter real VOS       = 0.0,       // Vos    VOUTP - VOUTN in reset (offset_fd), V
  parameter real VOUT_MIN  = 0.2,       // output swing, V
  parameter real VOUT_MAX  = 3.0,
  // seeded noise
  parameter int  NOISE_ON  = 0,
  parameter int  SEED      = 1,
  parameter real NOISE_NS  = 1.0,       // noise sample interval
  parameter real T_MODE_NS = 150.0,     // bias settling after a MODE change
  parameter real STEP_NS   = 0.01
) (
  input  real VINP,    // pixel column, ahead of Rs
  input  real VINN,    // the column's reference, ahead of Rs
  input  real VCM,
  input  wire RST,
  input  wire MODE,
  output real VOUTP,
  output real VOUTN
);

  localparam real PI   = 3.14159265358979;
  localparam real H    = STEP_NS * 1e-9;
  localparam real CSUM = CIN + CF + CP;

  // op-amp parameters in use
  real a0, gm1, p2, z, i5, i7, en, fcm;
  real blend;

  // state, [0] the P side, [1] the N side
  real vx[2];   // VIN pin, behind Rs
  real q[2];    // charge on the op-amp input
  real va[2];   // Miller integrator
  real vb[2];   // va through the second pole
  real vo[2];   // output
  real noise;
  int  seed;

  // derived
  real vin[2], src[2], vop_amp[2], vo_next, dvo[2], dq[2], i_src, slew_rise, c_out;
  real vd, delta, vocm, i_cm, g_leak;

  task automatic set_mode(input real k);
    a0  = A0_SLOW  + k * (A0_FAST  - A0_SLOW);
    gm1 = GM1_SLOW + k * (GM1_FAST - GM1_SLOW);
    p2  = P2_SLOW  + k * (P2_FAST  - P2_SLOW);
    z   = Z_SLOW   + k * (Z_FAST   - Z_SLOW);
    i5  = I5_SLOW  + k * (I5_FAST  - I5_SLOW);
    i7  = I7_SLOW  + k * (I7_FAST  - I7_SLOW);
    en  = EN_SLOW  + k * (EN_FAST  - EN_SLOW);
    fcm = FCM_SLOW + k * (FCM_FAST - FCM_SLOW);
  endtask

  function automatic real tanh(input real x);
    tanh = (x > 20.0) ? 1.0 : (x < -20.0) ? -1.0 : ($exp(2.0 * x) - 1.0) / ($exp(2.0 * x) + 1.0);
  endfunction

  // start at rest, reset closed, outputs at VCM split by the offset
  bit started = 0;

  task automatic start;
    blend = (MODE === 1'b1) ? 1.0 : 0.0;
    set_mode(blend);
    vo[0] = VCM + VOS / 2.0;
    vo[1] = VCM - VOS / 2.0;
    vx[0] = VINP;
    vx[1] = VINN;
    for (int k = 0; k < 2; k++) begin
      va[k] = vo[k];
      vb[k] = vo[k];
      q[k]  = CSUM * vo[k] - CIN * vx[k] - CF * vo[k];
    end
    noise   = 0.0;
    seed    = SEED;
    started = 1;
  endtask

  initial begin
    VOUTP = 0.0;
    VOUTN = 0.0;
  end

  // seeded white noise at VINP: one-sided density en below 1 / (2 NOISE_NS)
  always #(NOISE_NS) begin
    if (NOISE_ON != 0)
      noise = en / $sqrt(2.0 * NOISE_NS * 1e-9) * ($dist_normal(seed, 0, 1000000) / 1.0e6);
  end

  always #(STEP_NS) begin
    if (!started) start();

    // bias follows MODE with the time constant T_MODE_NS / 3
    blend = blend + ((MODE === 1'b1 ? 1.0 : 0.0) - blend) * 3.0 * STEP_NS / T_MODE_NS;
    set_mode(blend);
    g_leak = gm1 / a0;

    // op-amp inputs from their charges: INN on the P side, INP on the N side
    for (int k = 0; k < 2; k++)
      vin[k] = (q[k] + CIN * vx[k] + CF * vo[k]) / CSUM;
    vd = vin[1] - vin[0] + VOS;

    // pair: each half current moves by up to I5/2, so the differential slew is I5 / Cc
    delta = i5 / 2.0 * tanh(gm1 * vd / i5);

    // common-mode loop: its crossover fcm = gm_cm / (2 pi Cc)
    vocm = (vo[0] + vo[1]) / 2.0;
    i_cm = 2.0 * PI * fcm * CC * (VCM - vocm);

    // each half: Miller integrator, DC gain A0 about VCM, second pole and zero, rising slew
    c_out     = CL + CF * (CIN + CP) / CSUM + CC;
    slew_rise = i7 / c_out;
    for (int k = 0; k < 2; k++) begin
      va[k] = va[k] + H * ((k == 0 ? delta : -delta) + i_cm - g_leak * (va[k] - VCM)) / CC;
      va[k] = (va[k] > VOUT_MAX) ? VOUT_MAX : (va[k] < VOUT_MIN) ? VOUT_MIN : va[k];
      vb[k] = vb[k] + H * 2.0 * PI * p2 * (va[k] - vb[k]);
      vo_next = vb[k] + p2 / z * (va[k] - vb[k]);
      if (vo_next - vo[k] > slew_rise * H) vo_next = vo[k] + slew_rise * H;
      vo_next = (vo_next > VOUT_MAX) ? VOUT_MAX : (vo_next < VOUT_MIN) ? VOUT_MIN : vo_next;
      dvo[k] = vo_next - vo[k];
      vo[k]  = vo_next;
    end

    // reset switches, then the VIN pins: Rs in, Cin to the op-amp input, Cw to ground
    src[0] = VINP + noise;
    src[1] = VINN;
    for (int k = 0; k < 2; k++) begin
      dq[k] = (RST === 1'b1) ? H * (vo[k] - dvo[k] - vin[k]) / RON : 0.0;
      i_src = (src[k] - vx[k]) / RS;
      vx[k] = vx[k] + (i_src * H + CIN * (dq[k] + CF * dvo[k]) / CSUM) / (CW + CIN - CIN * CIN / CSUM);
      q[k]  = q[k] + dq[k];
    end

    VOUTP = vo[0];
    VOUTN = vo[1];
  end

endmodule
