// ---------------------------------------------------------------------------
// aalca.sv: timed real-number model of the column amplifier
// ---------------------------------------------------------------------------
// Time is stepped at STEP_NS by forward Euler. The defaults are the model bench's fit at tt on the extracted
// core (bench/model.py, which overrides them at each corner; `make model-check CORNER=tt`, 2026-12-25);
// T_MODE_NS and DV_MODE are the mode bench's figures at tt in the CI run of commit ae11aca.
// MODE must change only while RST is high. A change while RST is low is carried out, warned about, and
// shifts the held output by DV_MODE until the next reset, as the transistors do.
`timescale 1ns/1ps

module aalca #(
  // op-amp, fast mode (MODE high)
  parameter real A0_FAST   = 1.074e4,   // A0     open-loop DC gain
  parameter real GM1_FAST  = 239.3e-6,  // gm1    input pair, S
  parameter real P2_FAST   = 122.3e6,   // p2     second pole, Hz
  parameter real Z_FAST    = -5.42e9,   // z      zero, Hz (negative: right half-plane)
  parameter real I5_FAST   = 48.9e-6,   // I5     tail current, A
  parameter real I7_FAST   = 69.2e-6,   // I7     second-stage current, A
  parameter real EN_FAST   = 18.1e-9,   // en     white input noise density, V/sqrt(Hz)
  // op-amp, slow mode (MODE low)
  parameter real A0_SLOW   = 1.412e4,
  parameter real GM1_SLOW  = 95.1e-6,
  parameter real P2_SLOW   = 48.0e6,
  parameter real Z_SLOW    = 1.37e9,
  parameter real I5_SLOW   = 12.3e-6,
  parameter real I7_SLOW   = 17.4e-6,
  parameter real EN_SLOW   = 28.1e-9,
  // capacitors, F
  parameter real CC        = 0.518e-12, // Cc     Miller capacitor
  parameter real CIN       = 2.000e-12, // Cin    input capacitor
  parameter real CF        = 0.500e-12, // Cf     feedback capacitor
  parameter real CP        = 0.121e-12, // Cp     INN to ground: pair gate, switch, wiring
  parameter real CW        = 25e-15,    // Cw     VIN to ground
  parameter real CL        = 1.0e-12,   // CL     output load
  // source, switch and levels
  parameter real RS        = 5.0e3,     // Rs     pixel column source, ohm
  parameter real RON       = 807.0,     // Ron    reset switch, ohm
  parameter real VOS       = -1.45e-3,  // Vos    input offset, V
  parameter real VOUT_MIN  = 0.2,       // output swing, V
  parameter real VOUT_MAX  = 3.0,
  // seeded noise
  parameter int  NOISE_ON  = 0,
  parameter int  SEED      = 1,
  parameter real NOISE_NS  = 1.0,       // noise sample interval
  // mode change, from the mode bench at tt
  parameter real T_MODE_NS = 150.0,     // bias settling after a MODE change
  parameter real DV_MODE   = 41.4e-3,   // held-output shift of a change with RST low, V
  parameter real STEP_NS   = 0.01
) (
  input  real VIN,     // pixel column, ahead of Rs
  input  real VREF,
  input  wire RST,
  input  wire MODE,
  output real VOUT
);

  localparam real PI   = 3.14159265358979;
  localparam real H    = STEP_NS * 1e-9;
  localparam real CSUM = CIN + CF + CP;

  // op-amp parameters in use
  real a0, gm1, p2, z, i5, i7, en;
  real blend;

  // state
  real vx;      // VIN pin, behind Rs
  real q;       // charge on INN
  real va;      // Miller integrator (N1 seen at the output)
  real vb;      // va through the second pole
  real vo;      // output
  real noise;
  int  seed;

  // derived
  real vn, vd, i1, vo_next, dvo, dq, i_src, slew_rise, c_out;

  // pick or blend the mode's parameters
  task automatic set_mode(input real k);
    a0  = A0_SLOW  + k * (A0_FAST  - A0_SLOW);
    gm1 = GM1_SLOW + k * (GM1_FAST - GM1_SLOW);
    p2  = P2_SLOW  + k * (P2_FAST  - P2_SLOW);
    z   = Z_SLOW   + k * (Z_FAST   - Z_SLOW);
    i5  = I5_SLOW  + k * (I5_FAST  - I5_SLOW);
    i7  = I7_SLOW  + k * (I7_FAST  - I7_SLOW);
    en  = EN_SLOW  + k * (EN_FAST  - EN_SLOW);
  endtask

  function automatic real tanh(input real x);
    tanh = (x > 20.0) ? 1.0 : (x < -20.0) ? -1.0 : ($exp(2.0 * x) - 1.0) / ($exp(2.0 * x) + 1.0);
  endfunction

  // start at rest, reset closed, from the inputs' first values
  bit started = 0;

  task automatic start;
    blend = (MODE === 1'b1) ? 1.0 : 0.0;
    set_mode(blend);
    vo      = VREF + VOS;
    va      = vo;
    vb      = vo;
    vx      = VIN;
    q       = CSUM * vo - CIN * vx - CF * vo;
    noise   = 0.0;
    seed    = SEED;
    started = 1;
  endtask

  initial VOUT = 0.0;

  // MODE change
  always @(MODE) begin
    if ($time > 0 && RST !== 1'b1) begin
      $display("aalca: MODE changed at %0t ns with RST low; the held output shifts by %0g mV until the next reset",
               $time, (MODE ? -1.0 : 1.0) * DV_MODE * 1e3);
      q = q + (MODE ? 1.0 : -1.0) * CF * DV_MODE;
    end
  end

  // seeded white noise: one-sided density en below 1 / (2 NOISE_NS)
  always #(NOISE_NS) begin
    if (NOISE_ON != 0)
      noise = en / $sqrt(2.0 * NOISE_NS * 1e-9) * ($dist_normal(seed, 0, 1000000) / 1.0e6);
  end

  always #(STEP_NS) begin
    if (!started) start();

    // bias follows MODE with the time constant T_MODE_NS / 3
    blend = blend + ((MODE === 1'b1 ? 1.0 : 0.0) - blend) * 3.0 * STEP_NS / T_MODE_NS;
    set_mode(blend);

    // INN from its charge, the pair's input
    vn = (q + CIN * vx + CF * vo) / CSUM;
    vd = VREF + VOS - vn;

    // first stage, limited to the tail current
    i1 = i5 * tanh(gm1 * vd / i5);

    // Miller integrator, its DC gain A0 about the reset level
    va = va + H * (i1 - gm1 / a0 * (va - VREF)) / CC;
    va = (va > VOUT_MAX) ? VOUT_MAX : (va < VOUT_MIN) ? VOUT_MIN : va;

    // second pole and lead zero: (1 + s/z) / (1 + s/p2)
    vb      = vb + H * 2.0 * PI * p2 * (va - vb);
    vo_next = vb + p2 / z * (va - vb);

    // rising slew: I7 charges the load and Cc
    c_out     = CL + CF * (CIN + CP) / CSUM + CC;
    slew_rise = i7 / c_out;
    if (vo_next - vo > slew_rise * H) vo_next = vo + slew_rise * H;
    vo_next = (vo_next > VOUT_MAX) ? VOUT_MAX : (vo_next < VOUT_MIN) ? VOUT_MIN : vo_next;
    dvo = vo_next - vo;

    // reset switch moves charge onto INN
    dq = (RST === 1'b1) ? H * (vo - vn) / RON : 0.0;

    // VIN node: Rs in, Cin to INN, Cw to ground
    i_src = (VIN + noise - vx) / RS;
    vx = vx + (i_src * H + CIN * (dq + CF * dvo) / CSUM) / (CW + CIN - CIN * CIN / CSUM);

    q    = q + dq;
    vo   = vo_next;
    VOUT = vo;
  end

endmodule
