// gastrel control logic bench around a behavioural loop

#include "Vctrl_pair.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>
#include <vector>

// ---------------------------------------------------------------------------------------------
// Behavioural analog side, one step a reference cycle
// ---------------------------------------------------------------------------------------------

// vmon thresholds at 0.7 V (fractions of vdd: 2/7, 2.5/7, 4.5/7, 5/7)
constexpr double VC_LO = 0.200, VS_LO = 0.250, VS_HI = 0.450, VC_HI = 0.500;
// pump clamps and the preset level
constexpr double V_MIN = 0.05, V_MAX = 0.65, V_PRESET = 0.05;
// line: D = DC0 * BAND_RATIO^band * (1 + KV * (vctrl - V_MID)) + drift, +-12 % of D at the window ends
constexpr double DC0_PS = 300.0, BAND_RATIO = 1.114, KV = 0.8, V_MID = 0.35;
// pump into the loop capacitor: 96 uA / 500 fF = 0.192 mV a ps of phase error
constexpr double PUMP_MV_PER_PS = 0.192;
// window samplers' half width
constexpr double DELTA_PS = 15.0;
// receiver duty step a trim code, and the detector's two RC poles
constexpr double TRIM_STEP = 0.0022, TAU_RC_PS = 1000.0, TAU_PRESET_PS = 2000.0;

struct Analog {
  double freq_ghz = 3.2;
  double duty_in = 0.5;
  double drift_ps = 0.0;   // line delay drift (temperature, supply)
  double skew_ps = 0.0;    // samplers' static offset
  double pump_scale = 1.0; // loop gain multiplier
  double dd_offset = 0.008;
  double glitch_ps = 0.0;  // sampler shift after a trim step
  int glitch_left = 0;
  double vctrl = 0.35;
  int pairing = 1;         // periods the PFD spans
  int code_last = 0;
  bool arm_last = false;
  double rc1 = 0.0, rc2 = 0.0;
  double delay_ps = 0.0, error_ps = 0.0;

  // samplers' flops: each reference cycle's decision, held while the line is stopped
  bool early = false, late = false, h1 = false, h3 = true;

  double period_ps() const { return 1000.0 / freq_ghz; }

  static double line_delay(int band, double v, double drift) {
    return DC0_PS * std::pow(BAND_RATIO, band) * (1.0 + KV * (v - V_MID)) + drift;
  }

  static double gain(int band, double scale) {
    return DC0_PS * std::pow(BAND_RATIO, band) * KV * 1e-3 * PUMP_MV_PER_PS * scale;
  }

  // frequency step while running: the PFD pairs the nearest edges
  void set_freq(double ghz) {
    freq_ghz = ghz;
    pairing = std::max(1, (int)std::lround(delay_ps / period_ps()));
  }

  void step(const Vctrl_pair* c) {
    const double t = period_ps();
    const int code = (int)c->trim_up - (int)c->trim_dn;
    delay_ps = line_delay(c->band, vctrl, drift_ps);

    // arm masks the first reference edge: one period is paired for any delay in (0, 2T)
    if (c->arm && !arm_last) pairing = 1;
    arm_last = c->arm;

    if (c->vc_preset) vctrl += (V_PRESET - vctrl) * (1.0 - std::exp(-t / TAU_PRESET_PS));

    if (code != code_last) glitch_left = 8;
    if (c->rx_on) {
      // a trim step moves this cycle's rising edge of ckr by the duty change
      error_ps = delay_ps - pairing * t + (code - code_last) * TRIM_STEP * t;
      if (c->arm) {
        vctrl -= PUMP_MV_PER_PS * 1e-3 * pump_scale * std::clamp(error_ps, -t, t);
        vctrl = std::clamp(vctrl, V_MIN, V_MAX);
      }

      // window samplers
      const double seen = error_ps + skew_ps + (glitch_left > 0 ? glitch_ps : 0.0);
      early = seen < -DELTA_PS;
      late = seen > DELTA_PS;

      // harmonic samplers as the samp bench shows them: one period 0/1, two periods 1/0
      const long periods = std::lround(delay_ps / t);
      h1 = periods >= 2;
      h3 = periods == 1;
    }
    if (glitch_left > 0) --glitch_left;
    code_last = code;

    // duty detector: outputs off give it a DC level
    const double duty = (c->rx_on && c->cg) ? std::clamp(duty_in + code * TRIM_STEP, 0.02, 0.98) : 0.0;
    const double a = 1.0 - std::exp(-t / TAU_RC_PS);
    rc1 += (duty - rc1) * a;
    rc2 += (rc1 - rc2) * a;
  }

  bool dd_decision(bool chop) const { return rc2 - 0.5 + (chop ? -dd_offset : dd_offset) > 0.0; }
};

// ---------------------------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------------------------

constexpr double PCLK_HALF_PS = 5000.0;  // 100 MHz register bus

enum SeqState { BOOT, BAND, ENABLE, RELOCK, DCC, TRACK, STBY_IN, STBY, WAKE, LOAD, FAIL_IN, FAIL };

struct Bench {
  VerilatedContext* context;
  Vctrl_pair* dut;
  Analog an;
  double now_ps = 0.0, next_pclk_ps = PCLK_HALF_PS;
  long ref_cycles = 0;
  bool vmon_lo = false, vmon_hi = false, vmon_slo = false, vmon_shi = false, dd = false;
  bool stby_pin = false;
  int failures = 0, checks = 0;

  // watched between edges
  int loss_events = 0, presets = 0, band_changes = 0, max_band_seen = 0;
  std::vector<int> bands_preset;
  bool last_loss = false, last_preset = false, last_arm = false, last_rx_on = false, last_cg = false;
  int last_band = 0;
  long drained_lclk = 0;
  int order_errors = 0;  // drain-and-arm order broken
  bool bus_used = false;  // bus written since reset
  int cosim_mismatches = 0;
  long cosim_compared = 0;
  std::function<bool()> hook;
  bool halted = false;  // a hook stopped the run

  explicit Bench(VerilatedContext* ctx) : context(ctx), dut(new Vctrl_pair{ctx}) {
    dut->rst_n = 0;
    dut->lclk = 0;
    dut->pclk = 0;
    dut->h3 = 1;
    dut->eval();
  }
  ~Bench() { delete dut; }

  int seq_state() const { return dut->seq_state; }
  int band_state() const { return dut->band_state; }
  int dcc_state() const { return dut->dcc_state; }
  int drain_state() const { return dut->drain_state; }
  int code() const { return (int)dut->trim_up - (int)dut->trim_dn; }
  static int signed7(unsigned v) { return (v & 0x40) ? (int)v - 128 : (int)v; }
  int applied() const { return signed7(dut->code_applied); }
  int cross_plain() const { return signed7(dut->cross_plain); }
  int cross_chop() const { return signed7(dut->cross_chop); }

  void check(bool ok, const char* what) {
    ++checks;
    if (!ok) {
      ++failures;
      std::printf("    FAIL: %s (t %.2f us, band %d, vctrl %.3f V, code %d, applied %d)\n", what, now_ps * 1e-6,
                  dut->band, an.vctrl, code(), applied());
    }
  }

  void drive_inputs() {
    dut->win_early = an.early;
    dut->win_late = an.late;
    dut->h1 = an.h1;
    dut->h3 = an.h3;
    dut->vc_lo = vmon_lo;
    dut->vc_hi = vmon_hi;
    dut->vs_lo = vmon_slo;
    dut->vs_hi = vmon_shi;
    dut->dd_out = dd;
    dut->stby = stby_pin;
  }

  void pclk_edge() {
    dut->pclk = !dut->pclk;
    dut->eval();
    now_ps = next_pclk_ps;
    next_pclk_ps += PCLK_HALF_PS;
  }

  // One reference cycle; lclk = ckf / 8
  void ref_cycle() {
    const double t_next = now_ps + an.period_ps();
    while (next_pclk_ps <= t_next) pclk_edge();
    now_ps = t_next;
    an.step(dut);

    const int phase = ref_cycles % 8;
    if (phase == 0) {
      // comparators decided at the last edge, samplers at the last reference cycle
      drive_inputs();
      dut->lclk = 1;
      dut->eval();
      vmon_lo = an.vctrl < VC_LO;
      vmon_hi = an.vctrl > VC_HI;
      vmon_slo = an.vctrl < VS_LO;
      vmon_shi = an.vctrl > VS_HI;
      dd = an.dd_decision(dut->chop);
      watch();
    } else if (phase == 4) {
      dut->lclk = 0;
      dut->eval();
    }
    ++ref_cycles;
  }

  uint32_t cosim_expected() const {
    return (uint32_t)dut->arm << 25 | (uint32_t)dut->rx_on << 24 | (uint32_t)dut->vc_preset << 23 |
           (uint32_t)dut->cg << 22 | (uint32_t)dut->chop << 21 | (uint32_t)dut->band << 18 |
           (uint32_t)dut->trim_up << 12 | (uint32_t)dut->trim_dn << 6 | (uint32_t)dut->locked << 5 |
           (uint32_t)dut->cal_done << 4 | (uint32_t)dut->cal_fail << 3 | (uint32_t)dut->dcc_sat << 2 |
           (uint32_t)dut->low_margin << 1 | (uint32_t)dut->loss;
  }

  void watch() {
    // the d_cosim wrapper's vector, bit for bit
    if (!bus_used) {
      ++cosim_compared;
      if (dut->dout != cosim_expected()) ++cosim_mismatches;
    }

    // drain and arm: arm low, rx_on low, 2 lclk, change, arm high, rx_on high
    const bool changed = dut->band != last_band || dut->cg != last_cg || dut->vc_preset;
    if (changed && (dut->arm || dut->rx_on || drained_lclk < 2)) ++order_errors;
    if (dut->rx_on && !last_rx_on && !dut->arm) ++order_errors;
    if (!dut->rx_on && last_rx_on && dut->arm) ++order_errors;
    if (dut->arm && !last_arm && dut->rx_on) ++order_errors;
    drained_lclk = (dut->rx_on || dut->arm) ? 0 : drained_lclk + 1;
    last_arm = dut->arm;
    last_rx_on = dut->rx_on;
    last_cg = dut->cg;

    if (dut->loss && !last_loss) ++loss_events;
    if (dut->vc_preset && !last_preset) {
      ++presets;
      bands_preset.push_back(dut->band);
    }
    if (dut->band != last_band) ++band_changes;
    max_band_seen = std::max(max_band_seen, (int)dut->band);
    last_loss = dut->loss;
    last_preset = dut->vc_preset;
    last_band = dut->band;
  }

  // Reset clears every output at once; the order is judged from its release on.
  void resync_watch() {
    last_arm = dut->arm;
    last_rx_on = dut->rx_on;
    last_cg = dut->cg;
    last_band = dut->band;
    last_preset = dut->vc_preset;
    drained_lclk = 2;
  }

  void clear_watch() {
    loss_events = presets = band_changes = 0;
    max_band_seen = dut->band;
    bands_preset.clear();
  }

  void run_lclk(long n) {
    for (long i = 0; i < 8 * n && !halted; ++i) {
      ref_cycle();
      if (hook && ref_cycles % 8 == 2 && hook()) halted = true;
    }
  }

  void run_ref(long n) {
    for (long i = 0; i < n && !halted; ++i) {
      ref_cycle();
      if (hook && ref_cycles % 8 == 2 && hook()) halted = true;
    }
  }

  // Runs until cond holds at an lclk edge or max lclk pass; true if it held.
  bool run_until(const std::function<bool()>& cond, long max_lclk) {
    for (long i = 0; i < max_lclk && !halted; ++i) {
      run_lclk(1);
      if (cond()) return true;
    }
    return false;
  }

  void reset(double hold_lclk = 8) {
    dut->rst_n = 0;
    dut->eval();
    resync_watch();
    run_lclk((long)hold_lclk);
    dut->rst_n = 1;
    dut->eval();
    clear_watch();
    bus_used = false;

    // the bus side leaves reset two pclk later
    for (int i = 0; i < 8; ++i) advance_pclk();
  }

  // APB write and read, two pclk cycles each
  void pclk_rise() {
    while (!(dut->pclk == 0)) advance_pclk();
    advance_pclk();
  }
  void advance_pclk() {
    while (now_ps + an.period_ps() < next_pclk_ps) ref_cycle();
    pclk_edge();
  }
  void apb_write(int addr, uint32_t data) {
    bus_used = true;
    dut->psel = 1;
    dut->penable = 0;
    dut->pwrite = 1;
    dut->paddr = addr;
    dut->pwdata = data;
    pclk_rise();
    dut->penable = 1;
    pclk_rise();
    dut->psel = 0;
    dut->penable = 0;
    dut->pwrite = 0;
    dut->eval();
  }
  uint32_t apb_read(int addr) {
    dut->psel = 1;
    dut->penable = 0;
    dut->pwrite = 0;
    dut->paddr = addr;
    pclk_rise();
    dut->penable = 1;
    dut->eval();
    const uint32_t data = dut->prdata;
    pclk_rise();
    dut->psel = 0;
    dut->penable = 0;
    dut->eval();
    return data;
  }

  bool outputs_at_reset() const {
    return !dut->arm && !dut->rx_on && !dut->vc_preset && !dut->cg && !dut->chop && dut->band == 0 &&
           dut->trim_up == 0 && dut->trim_dn == 0 && !dut->locked && !dut->cal_done && !dut->cal_fail &&
           !dut->dcc_sat && !dut->low_margin && !dut->loss;
  }
};

// Expected results from the model's own equations
int expected_band(double ghz) {
  const double t = 1000.0 / ghz;
  for (int b = 0; b < 8; ++b)
    if (Analog::line_delay(b, VS_LO, 0) <= t && t <= Analog::line_delay(b, VS_HI, 0)) return b;
  return -1;
}

int expected_code(double duty) { return (int)std::lround((0.5 - duty) / TRIM_STEP); }

constexpr long CAL_MAX_LCLK = 20000;  // about 9 full searches

// Tracking as the logic guide states it: a +0.7 % duty step followed within this, and the outputs at a
// crossing's code for at most this share of lclk
constexpr long TRACK_TIME_LCLK = 1024;
constexpr double EXCURSION_MAX = 0.06;

// register map
constexpr int R_CTRL = 0x0, R_STATUS = 0x4, R_CODES = 0x8, R_LOAD = 0xC;
constexpr uint32_t C_STBY = 1, C_START = 2, C_LOAD = 4, C_CLEAR_LOSS = 8;

uint32_t codes_word(int band, int code) { return ((uint32_t)(code & 0x7F) << 8) | (uint32_t)band; }

// ---------------------------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------------------------

struct Case {
  const char* name;
  std::function<void(Bench&)> body;
};

// Cold start to cal_done, judged against the model
void cold_start_checks(Bench& b, double ghz, double duty, const char* tag) {
  const double t0 = b.now_ps;
  const bool done = b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
  std::printf("    %s: %.1f GHz, %.0f %% in: band %d (expected %d), vctrl %.3f V, D/T %.3f, code %d (expected %d), "
              "%.2f us\n", tag, ghz, duty * 100, b.dut->band, expected_band(ghz), b.an.vctrl,
              b.an.delay_ps / b.an.period_ps(), b.applied(), expected_code(duty), (b.now_ps - t0) * 1e-6);
  b.check(done && b.dut->cal_done, "cal_done after cold start");
  b.check(!b.dut->cal_fail, "no cal_fail");
  b.check(b.dut->band == expected_band(ghz), "band is the lowest one holding T inside the search thresholds");
  b.check(b.dut->locked && b.dut->cg && b.dut->arm && b.dut->rx_on, "locked with cg, arm and rx_on high");
  b.check(std::lround(b.an.delay_ps / b.an.period_ps()) == 1, "line at one period");
  b.check(std::abs(b.an.error_ps) < DELTA_PS, "phase error inside the window");
  b.check(std::abs(b.applied() - expected_code(duty)) <= 1, "DCC code within one step of the right code");
  b.check(!b.dut->low_margin && !b.dut->loss && !b.dut->dcc_sat, "no low_margin, loss or dcc_sat");
  b.check(!b.bands_preset.empty() && b.bands_preset.front() == 0, "band search starts from band 0");
  b.check(std::is_sorted(b.bands_preset.begin(), b.bands_preset.end()), "bands only grow");
}

void start_at(Bench& b, double ghz, double duty, double pump = 1.0) {
  b.an = Analog{};
  b.an.freq_ghz = ghz;
  b.an.duty_in = duty;
  b.an.pump_scale = pump;
  b.an.vctrl = 0.45;
  b.reset();
}

void case_cold(Bench& b, double ghz, double duty, double pump) {
  start_at(b, ghz, duty, pump);
  std::printf("    loop gain %.3f..%.3f a reference cycle\n", Analog::gain(0, pump), Analog::gain(7, pump));
  cold_start_checks(b, ghz, duty, "cold start");

  // hold lock in tracking
  b.clear_watch();
  b.run_lclk(2000);
  b.check(b.dut->locked && b.loss_events == 0 && b.presets == 0, "holds lock in tracking, no search");
  b.check(std::abs(b.applied() - expected_code(duty)) <= 1, "tracking keeps the code");
}

void case_sweep(Bench& b, double pump) {
  // 1.6 to 3.2 GHz in 0.1 GHz steps, duty 40 to 60 %
  int good = 0, runs = 0;
  for (int i = 0; i <= 16; ++i) {
    const double ghz = 1.6 + 0.1 * i, duty = 0.40 + 0.0125 * i;
    start_at(b, ghz, duty, pump);
    const bool done = b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
    const bool ok = done && b.dut->cal_done && b.dut->locked && b.dut->cg && b.dut->band == expected_band(ghz) &&
                    std::lround(b.an.delay_ps / b.an.period_ps()) == 1 &&
                    std::abs(b.applied() - expected_code(duty)) <= 1 && !b.bands_preset.empty() &&
                    b.bands_preset.front() == 0;
    ++runs;
    good += ok;
    if (!ok)
      std::printf("    %.1f GHz, %.1f %%: band %d (expected %d), code %d (expected %d), cal_done %d\n", ghz,
                  duty * 100, b.dut->band, expected_band(ghz), b.applied(), expected_code(duty), b.dut->cal_done);
    b.check(ok, "cold start in the expected band with the right code");
  }
  std::printf("    %d of %d frequencies calibrated as expected\n", good, runs);
}

void case_out_of_range(Bench& b, double ghz) {
  start_at(b, ghz, 0.5);
  const bool ended = b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
  std::printf("    %.2f GHz: cal_fail %d after bands", ghz, b.dut->cal_fail);
  for (int band : b.bands_preset) std::printf(" %d", band);
  std::printf(", vctrl %.3f V\n", b.an.vctrl);
  b.check(ended && b.dut->cal_fail && !b.dut->cal_done, "CAL_FAIL, no hang");
  b.run_lclk(50);
  b.check(!b.dut->cg && !b.dut->arm && !b.dut->rx_on, "outputs and pump off after CAL_FAIL");
  b.clear_watch();
  b.run_lclk(4000);
  b.check(b.dut->cal_fail && b.presets == 0, "stays in CAL_FAIL without new steps");

  // a start command from the registers tries again
  b.apb_write(R_CTRL, C_START);
  b.run_lclk(50);
  b.check(!b.dut->cal_fail && b.presets > 0, "start command restarts the search");
  b.run_until([&] { return b.dut->cal_fail; }, CAL_MAX_LCLK);
  b.check(b.dut->cal_fail, "CAL_FAIL again");
}

void case_low_margin(Bench& b) {
  const double ghz = 1000.0 / 270.0;
  start_at(b, ghz, 0.5);
  b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
  std::printf("    %.2f GHz: band %d, vctrl %.3f V, low_margin %d, cal_done %d, bands", ghz, b.dut->band, b.an.vctrl,
              b.dut->low_margin, b.dut->cal_done);
  for (int band : b.bands_preset) std::printf(" %d", band);
  std::printf("\n");
  b.check(b.dut->cal_done && !b.dut->cal_fail, "fallback band calibrates");
  b.check(b.dut->band == 0 && b.dut->low_margin, "vc_lo in band 1 takes band 0 again with low_margin");
  b.check(b.an.vctrl > VC_LO && b.an.vctrl < VS_LO, "vctrl between vc_lo and vs_lo");
  b.check(b.dut->locked && b.dut->cg, "locked, outputs on");
}

void case_unlockable(Bench& b) {
  // a 30 ps static offset at the window samplers: lock is never declared
  start_at(b, 2.4, 0.5);
  b.an.skew_ps = 30.0;
  bool ever_locked = false;
  b.hook = [&] {
    ever_locked |= b.dut->locked;
    return false;
  };
  const bool ended = b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
  b.hook = nullptr;
  std::printf("    30 ps offset: locked seen %d, cal_fail %d, bands tried %zu\n", ever_locked, b.dut->cal_fail,
              b.bands_preset.size());
  b.check(!ever_locked, "no lock with a 30 ps offset");
  b.check(ended && b.dut->cal_fail, "CAL_FAIL, no hang");
}

void case_drift(Bench& b) {
  start_at(b, 2.4, 0.5);
  b.run_until([&] { return b.dut->cal_done; }, CAL_MAX_LCLK);
  b.check(b.dut->cal_done && b.dut->locked, "calibrated before the drift");

  // move the line so that vctrl travels 45 mV towards the nearer window end, over 20 us
  const int band = b.dut->band;
  const double v0 = b.an.vctrl;
  const double target = (v0 > V_MID) ? VS_HI + 0.045 - (VS_HI - v0) : v0 - 0.045;
  const double dv = (v0 > V_MID) ? 0.045 : -0.045;
  const double k_dl = Analog::line_delay(band, 1.0, 0) - Analog::line_delay(band, 0.0, 0);
  const double total_ps = -dv * k_dl;
  const long steps = 4000;
  b.clear_watch();
  double v_min = 1, v_max = 0;
  for (long i = 0; i < steps; ++i) {
    b.an.drift_ps = total_ps * (double)(i + 1) / steps;
    b.run_lclk(1);
    v_min = std::min(v_min, b.an.vctrl);
    v_max = std::max(v_max, b.an.vctrl);
  }
  b.run_lclk(500);
  (void)target;
  std::printf("    drift %.1f ps of line delay: vctrl %.3f -> %.3f V (range %.3f..%.3f)\n", total_ps, v0, b.an.vctrl,
              v_min, v_max);
  b.check(std::abs(b.an.vctrl - v0 - dv) < 0.01, "vctrl followed the drift");
  b.check(b.loss_events == 0 && b.dut->locked && !b.dut->loss, "no loss through the drift");
  b.check(b.presets == 0 && b.dut->band == band && b.dut->cg, "no search, band and outputs kept");
}

void case_two_periods(Bench& b) {
  // locked at 1.6 GHz, then the input steps to 3.2 GHz: the held line is two periods long
  start_at(b, 1.6, 0.5);
  b.run_until([&] { return b.dut->cal_done; }, CAL_MAX_LCLK);
  b.check(b.dut->cal_done && b.dut->band == expected_band(1.6), "calibrated at 1.6 GHz");
  b.clear_watch();
  b.an.set_freq(3.2);
  std::printf("    step to 3.2 GHz: D/T %.3f, PFD error %.1f ps\n", b.an.delay_ps / b.an.period_ps(),
              b.an.delay_ps - b.an.pairing * b.an.period_ps());
  b.run_lclk(200);
  b.check(b.loss_events == 1 && b.dut->loss && !b.dut->cal_done, "harmonic samplers flag loss at two periods");
  b.check(!b.dut->cg || b.presets > 0, "outputs off for the search");
  b.run_until([&] { return b.dut->cal_done; }, CAL_MAX_LCLK);
  std::printf("    relocked: band %d, D/T %.3f\n", b.dut->band, b.an.delay_ps / b.an.period_ps());
  b.check(!b.bands_preset.empty() && b.bands_preset.front() == 0, "full search from band 0");
  b.check(b.dut->cal_done && b.dut->band == expected_band(3.2), "relocks in the 3.2 GHz band");
  b.check(std::lround(b.an.delay_ps / b.an.period_ps()) == 1, "at one period");

  // the sticky flag clears through the registers
  b.apb_write(R_CTRL, C_CLEAR_LOSS);
  b.run_lclk(20);
  b.check(!b.dut->loss, "loss cleared by the register");
}

void case_stale_load(Bench& b) {
  // band 7 restored at 3.2 GHz: the line sits near two periods and must not be taken
  start_at(b, 3.2, 0.5);
  b.apb_write(R_LOAD, codes_word(7, 0));
  b.apb_write(R_CTRL, C_LOAD);
  b.run_until([&] { return b.seq_state() == LOAD; }, 100);
  bool locked_in_7 = false;
  b.hook = [&] {
    locked_in_7 |= b.dut->locked && b.dut->band == 7;
    return false;
  };
  b.run_lclk(50);
  b.clear_watch();
  b.run_until([&] { return b.dut->cal_done && b.seq_state() == TRACK && b.dut->band != 7; }, CAL_MAX_LCLK);
  b.hook = nullptr;
  std::printf("    restored band 7 at 3.2 GHz: locked there %d, then bands", locked_in_7);
  for (int band : b.bands_preset) std::printf(" %d", band);
  std::printf(", final band %d, D/T %.3f\n", b.dut->band, b.an.delay_ps / b.an.period_ps());
  b.check(!locked_in_7, "no lock in the restored band");
  b.check(!b.bands_preset.empty() && b.bands_preset.front() == 0, "search from band 0");
  b.check(b.dut->cal_done && b.dut->band == expected_band(3.2), "calibrated in the 3.2 GHz band");
  b.check(std::lround(b.an.delay_ps / b.an.period_ps()) == 1, "at one period");
}

void case_loss(Bench& b) {
  start_at(b, 3.2, 0.45);
  b.run_until([&] { return b.dut->cal_done; }, CAL_MAX_LCLK);
  b.check(b.dut->cal_done && b.dut->band == 0, "calibrated at 3.2 GHz");
  b.clear_watch();
  b.an.set_freq(2.4);
  bool cg_dropped = false;
  b.hook = [&] {
    cg_dropped |= !b.dut->cg;
    return false;
  };
  b.run_lclk(200);
  b.run_until([&] { return b.dut->cal_done; }, CAL_MAX_LCLK);
  b.hook = nullptr;
  std::printf("    step to 2.4 GHz: loss events %d, bands", b.loss_events);
  for (int band : b.bands_preset) std::printf(" %d", band);
  std::printf(", final band %d, code %d\n", b.dut->band, b.applied());
  b.check(b.loss_events == 1 && b.dut->loss, "loss flagged once, sticky");
  b.check(cg_dropped, "cg off for the search");
  b.check(!b.bands_preset.empty() && b.bands_preset.front() == 0, "search from band 0");
  b.check(b.dut->cal_done && b.dut->band == expected_band(2.4) && b.dut->locked, "relocked in the 2.4 GHz band");
  b.check(std::abs(b.applied() - expected_code(0.45)) <= 1, "DCC searched again");
}

void case_dcc(Bench& b, double duty, double offset, bool saturates) {
  start_at(b, 1.6, duty);
  b.an.dd_offset = offset;
  // watch the DCC search only
  b.run_until([&] { return b.seq_state() == DCC; }, CAL_MAX_LCLK);
  b.clear_watch();
  int steps = 0, last = b.code();
  b.hook = [&] {
    if (b.code() != last) ++steps;
    last = b.code();
    return false;
  };
  b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
  b.run_lclk(500);
  b.hook = nullptr;
  std::printf("    %.0f %% in, detector offset %+.1f %%: code %d (right %d), dcc_sat %d, %d code steps, loss %d\n",
              duty * 100, offset * 100, b.applied(), expected_code(duty), b.dut->dcc_sat, steps, b.loss_events);
  b.check(b.dut->cal_done, "cal_done after the DCC search");
  b.check(steps >= 7, "SAR stepped the code");
  b.check(b.loss_events == 0 && !b.dut->loss && b.dut->locked, "no loss while codes step");
  if (saturates) {
    b.check(b.dut->dcc_sat, "dcc_sat on an out-of-range duty");
    b.check(std::abs(b.applied()) == 63, "code at the end of its range");
  } else {
    b.check(!b.dut->dcc_sat, "no dcc_sat");
    b.check(std::abs(b.applied() - expected_code(duty)) <= 1, "chopped mean within one step of the right code");
  }
}

void case_load_standby(Bench& b) {
  // codes from an earlier calibration at 2.4 GHz, 45 %
  const int band = expected_band(2.4), code = expected_code(0.45);
  start_at(b, 2.4, 0.45);
  b.apb_write(R_LOAD, codes_word(band, code));
  b.check(b.apb_read(R_LOAD) == codes_word(band, code), "LOAD reads back");
  b.apb_write(R_CTRL, C_LOAD);
  b.run_until([&] { return b.seq_state() == LOAD; }, 100);
  b.clear_watch();
  b.run_until([&] { return b.dut->locked && b.seq_state() == TRACK; }, 2000);
  std::printf("    loaded band %d code %d: band %d, code %d, cal_done %d, locked %d\n", band, code, b.dut->band,
              b.applied(), b.dut->cal_done, b.dut->locked);
  b.check(b.dut->cal_done && b.dut->locked && b.dut->cg, "loaded codes lock with outputs on");
  b.check(b.dut->band == band && std::abs(b.applied() - code) <= 1, "loaded codes in use");
  b.check(b.bands_preset == std::vector<int>{band}, "no search after the load, one preset in the loaded band");
  b.check(b.apb_read(R_CODES) == codes_word(b.dut->band, b.applied()), "CODES reads back band and trim code");

  // standby from the pin, then wake
  for (int via_reg = 0; via_reg < 2; ++via_reg) {
    const char* how = via_reg ? "register" : "pin";
    const int held_code = b.applied();
    b.clear_watch();
    if (via_reg) b.apb_write(R_CTRL, C_STBY);
    else b.stby_pin = true;
    b.run_lclk(40);
    const double v_held = b.an.vctrl;
    b.run_lclk(2000);  // 10 us at 200 MHz
    std::printf("    standby (%s): cg %d arm %d rx_on %d, vctrl %.3f -> %.3f V\n", how, b.dut->cg, b.dut->arm,
                b.dut->rx_on, v_held, b.an.vctrl);
    b.check(!b.dut->cg && !b.dut->arm && !b.dut->rx_on, "standby drains with cg off");
    b.check(b.dut->band == band && b.code() == held_code && b.applied() == held_code && b.dut->cal_done,
            "codes and cal_done held");
    b.check(std::abs(b.an.vctrl - v_held) < 1e-6, "vctrl held");
    if (via_reg) b.apb_write(R_CTRL, 0);
    else b.stby_pin = false;
    long to_rx_on = 0, to_locked = 0;
    b.run_until([&] { return ++to_rx_on, b.dut->rx_on; }, 100);
    const bool relocked = b.run_until([&] { return ++to_locked, b.dut->locked; }, 400);
    std::printf("    wake: rx_on and cg after %ld lclk, locked after %ld more; cg %d, band %d, code %d, presets %d\n",
                to_rx_on, to_locked, b.dut->cg, b.dut->band, b.applied(), b.presets);
    b.check(relocked && b.dut->cg, "wake relocks from held codes with cg = 1");
    b.check(b.presets == 0 && b.band_changes == 0 && b.dut->cal_done, "no search on wake");
    b.run_lclk(10);
    b.check((b.apb_read(R_STATUS) & 0x85) == 0x85, "STATUS shows locked, cal_done and cg");
  }
}

void case_stby_in_search(Bench& b, SeqState during) {
  start_at(b, 2.4, 0.42);
  b.run_until([&] { return b.seq_state() == during; }, CAL_MAX_LCLK);
  if (during == DCC) b.run_lclk(8);  // second trial code applied
  b.check(b.seq_state() == during, "search reached");
  const int trial = b.code();
  b.stby_pin = true;
  b.run_lclk(100);
  b.check(!b.dut->cg && !b.dut->rx_on && !b.dut->arm && !b.dut->cal_done, "standby, no valid calibration");
  b.clear_watch();
  b.stby_pin = false;
  b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
  std::printf("    standby during %s (trial code %d): wake bands", during == BAND ? "band search" : "DCC search", trial);
  for (int band : b.bands_preset) std::printf(" %d", band);
  std::printf(", band %d, code %d (right %d)\n", b.dut->band, b.applied(), expected_code(0.42));
  b.check(!b.bands_preset.empty() && b.bands_preset.front() == 0, "wake restarts calibration from band 0");
  b.check(b.dut->cal_done && b.dut->band == expected_band(2.4), "recalibrated band");
  b.check(std::abs(b.applied() - expected_code(0.42)) <= 1, "recalibrated code, not the trial one");
}

void case_registers(Bench& b) {
  start_at(b, 3.2, 0.4);
  b.check(b.apb_read(R_STATUS) == 0, "STATUS zero during the search");
  b.apb_write(R_LOAD, codes_word(5, -17));
  b.check(b.apb_read(R_LOAD) == codes_word(5, -17), "LOAD reads back a negative code");
  b.run_until([&] { return b.dut->cal_done; }, CAL_MAX_LCLK);
  b.run_lclk(10);
  const uint32_t status = b.apb_read(R_STATUS);
  const uint32_t want = b.dut->locked | (b.dut->loss << 1) | (b.dut->cal_done << 2) | (b.dut->cal_fail << 3) |
                        (b.dut->dcc_sat << 4) | (b.dut->low_margin << 5) | (b.dut->cg << 7);
  std::printf("    STATUS 0x%02x (outputs 0x%02x), CODES 0x%04x\n", status, want, b.apb_read(R_CODES));
  b.check(status == want, "STATUS matches the outputs");
  b.check(b.apb_read(R_CODES) == codes_word(b.dut->band, b.applied()), "CODES matches band and trim code");
  b.apb_write(R_CTRL, C_STBY);
  b.check((b.apb_read(R_CTRL) & 1) == 1, "CTRL standby bit reads back");
  b.run_lclk(20);
  b.check((b.apb_read(R_STATUS) & 0x40) != 0, "STATUS shows standby");
  b.apb_write(R_CTRL, 0);
  b.run_until([&] { return b.dut->locked; }, 400);
  b.check((b.apb_read(R_CTRL) & 1) == 0 && b.dut->locked, "standby bit cleared, relocked");
}

// Calibrated from a cold start, tracking
void calibrate(Bench& b, double ghz, double duty, double offset) {
  start_at(b, ghz, duty);
  b.an.dd_offset = offset;
  b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
}

// Crossings of the detector's plain and chopped decisions, in trim codes
double plain_crossing(const Analog& an) { return (0.5 - an.dd_offset - an.duty_in) / TRIM_STEP; }
double chopped_crossing(const Analog& an) { return (0.5 + an.dd_offset - an.duty_in) / TRIM_STEP; }

void case_track_loss(Bench& b, double offset, double glitch_ps) {
  // tracking moves the trim code, then the input doubles: the held line is two periods long
  calibrate(b, 1.6, 0.45, offset);
  b.an.glitch_ps = glitch_ps;
  b.check(b.dut->cal_done && b.dut->band == expected_band(1.6), "calibrated at 1.6 GHz");
  b.clear_watch();
  int changes = 0, windows = 0, last = b.code();
  long n = 0, last_window = -1;
  b.hook = [&] {
    if (b.code() != last) {
      ++changes;
      if (n / 16 != last_window) ++windows;
      last_window = n / 16;
    }
    last = b.code();
    ++n;
    return false;
  };
  b.run_lclk(3000);
  b.hook = nullptr;
  std::printf("    offset %+.2f %%, sampler disturbance %.0f ps after a trim step: %d code changes in 3000 lclk, "
              "in %d of its 16-lclk windows; applied %d (right %d), crossings %d and %d\n", offset * 100, glitch_ps,
              changes, windows, b.applied(), expected_code(0.45), b.cross_plain(), b.cross_chop());
  b.check(changes > 0, "tracking changes the trim code");
  b.check(b.dut->locked && b.loss_events == 0 && !b.dut->loss, "no loss while tracking");
  b.check(std::abs(b.applied() - expected_code(0.45)) <= 1, "applied code within one step of the right code");

  b.clear_watch();
  b.an.set_freq(3.2);
  std::printf("    step to 3.2 GHz: D/T %.3f\n", b.an.delay_ps / b.an.period_ps());
  b.check(std::lround(b.an.delay_ps / b.an.period_ps()) == 2, "line at two periods");
  b.run_lclk(200);
  b.check(b.loss_events == 1 && b.dut->loss && !b.dut->cal_done, "loss seen at two periods while tracking");
  b.run_until([&] { return b.dut->cal_done; }, CAL_MAX_LCLK);
  b.check(!b.bands_preset.empty() && b.bands_preset.front() == 0, "full search from band 0");
  b.check(b.dut->cal_done && b.dut->band == expected_band(3.2) &&
              std::lround(b.an.delay_ps / b.an.period_ps()) == 1, "relocks in the 3.2 GHz band at one period");
}

void case_loss_in_dcc(Bench& b) {
  // the input doubles during the DCC search, which changes the trim code in every window
  start_at(b, 1.6, 0.45);
  b.run_until([&] { return b.seq_state() == DCC; }, CAL_MAX_LCLK);
  b.run_lclk(20);
  b.clear_watch();
  b.an.set_freq(3.2);
  long to_loss = 0;
  const bool seen = b.run_until([&] { return ++to_loss, b.dut->loss; }, 48);
  std::printf("    step to 3.2 GHz during the DCC search: D/T %.3f, loss after %ld lclk, DCC state %d\n",
              b.an.delay_ps / b.an.period_ps(), to_loss, b.dcc_state());
  b.check(seen && b.loss_events == 1, "loss seen within three windows while the SAR steps the code");
  b.run_until([&] { return b.dut->cal_done; }, CAL_MAX_LCLK);
  b.check(b.dut->cal_done && b.dut->band == expected_band(3.2) && !b.bands_preset.empty() &&
              b.bands_preset.front() == 0, "calibrated again from band 0 in the 3.2 GHz band");
}

// Lclk after the duty step from which the applied code stays within one step, and whether every
// expectation held
struct Follow {
  long lclk;
  bool ok;
};

Follow track_follow(Bench& b, double ghz, double offset, long hold_lclk, bool judge);

void case_track_follow(Bench& b, double ghz, double offset) { track_follow(b, ghz, offset, 2000, true); }

void case_track_phases(Bench& b) {
  // the duty step at every lclk of 512, the period of the crossings' dither
  long worst = 0, sum = 0;
  int bad = 0;
  for (int k = 0; k < 512; ++k) {
    const Follow follow = track_follow(b, 1.6, 0.008, 2000 + k, false);
    sum += follow.lclk;
    worst = std::max(worst, follow.lclk);
    bad += !follow.ok;
  }
  std::printf("    within one step of the right code after %ld lclk at worst, %.0f lclk on average; %d of 512 runs "
              "missed an expectation\n", worst, sum / 512.0, bad);
  b.check(worst <= TRACK_TIME_LCLK, "every duty step followed within the stated tracking time");
  b.check(bad == 0, "held code, no dcc_sat and no loss in every run");
}

Follow track_follow(Bench& b, double ghz, double offset, long hold_lclk, bool judge) {
  // the offset held after cal_done, then a +0.7 % input duty step
  const double duty = 0.45, step = 0.007;
  bool ok = true;
  auto expect = [&](bool held, const char* what) {
    ok &= held;
    if (judge) b.check(held, what);
  };
  calibrate(b, ghz, duty, offset);
  expect(b.dut->cal_done, "calibrated");
  b.clear_watch();
  const int right = expected_code(duty);
  long lclk = 0, at_crossing = 0;
  int worst = 0, widest = 0;
  bool sat = false;
  b.hook = [&] {
    ++lclk;
    at_crossing += b.code() != b.applied();
    worst = std::max(worst, std::abs(b.applied() - right));
    widest = std::max(widest, std::abs(b.code() - b.applied()));
    sat |= b.dut->dcc_sat;
    return false;
  };
  b.run_lclk(hold_lclk);
  const double share = (double)at_crossing / std::max(1L, lclk);
  if (judge)
    std::printf("    %.1f GHz, offset %+.1f %%: %ld lclk after cal_done applied %d (right %d, worst %d off), crossings "
              "%d and %d (at %.1f and %.1f); outputs at a crossing's code %.1f %% of lclk, up to %d codes away\n",
              ghz, offset * 100, hold_lclk, b.applied(), right, worst, b.cross_plain(), b.cross_chop(), plain_crossing(b.an),
              chopped_crossing(b.an), share * 100, widest);
  expect(worst <= 1, "applied code within one step of the right code while the offset is held");
  expect(!sat, "no dcc_sat");
  expect(std::abs(b.cross_plain() - plain_crossing(b.an)) <= 1.5 &&
             std::abs(b.cross_chop() - chopped_crossing(b.an)) <= 1.5, "each code at its own crossing");
  expect(share <= EXCURSION_MAX, "outputs at a crossing's code no more than the stated share");
  expect(b.dut->locked && b.loss_events == 0, "no loss");
  if (judge) {
    // CODES reads the applied code while a trial code drives the receiver
    b.run_until([&] { return b.code() != b.applied(); }, 300);
    const int trial = b.code();
    const uint32_t codes = b.apb_read(R_CODES);
    b.check(trial != b.applied() && codes == codes_word(b.dut->band, b.applied()),
            "CODES reads the applied code during a trial");
  }

  b.an.duty_in += step;
  const int right_after = expected_code(duty + step);
  long since = 0, last_off = 0;
  sat = false;
  b.hook = [&] {
    ++since;
    if (std::abs(b.applied() - right_after) > 1) last_off = since;
    sat |= b.dut->dcc_sat;
    return false;
  };
  b.run_lclk(TRACK_TIME_LCLK + 2000);
  b.hook = nullptr;
  if (judge)
    std::printf("    duty step +0.7 %%: applied %d (right %d), within one step from %ld lclk on (%.2f us)\n",
                b.applied(), right_after, last_off, last_off * 8e-3 / ghz);
  expect(last_off <= TRACK_TIME_LCLK, "duty step followed within the stated tracking time");
  expect(!sat && b.dut->locked && b.loss_events == 0, "no dcc_sat or loss after the step");
  return {last_off, ok};
}

void case_load_then_stby(Bench& b, int gap_pclk, bool pin) {
  // a load, then standby while the load's drain and arm may still run
  const int band = expected_band(2.4), code = expected_code(0.45) - 6;
  calibrate(b, 2.4, 0.45, 0.008);
  b.check(b.dut->cal_done, "calibrated at 2.4 GHz");
  b.apb_write(R_LOAD, codes_word(band, code));
  b.apb_write(R_CTRL, C_LOAD);
  for (int i = 0; i < gap_pclk; ++i) b.pclk_rise();
  if (pin) b.stby_pin = true;
  else b.apb_write(R_CTRL, C_STBY);
  b.run_lclk(300);
  std::printf("    standby (%s) %d pclk after the load: state %d, cg %d arm %d rx_on %d, band %d, code %d\n",
              pin ? "pin" : "register", gap_pclk, b.seq_state(), b.dut->cg, b.dut->arm, b.dut->rx_on, b.dut->band,
              b.code());
  b.check(b.seq_state() == STBY && !b.dut->cg && !b.dut->arm && !b.dut->rx_on,
          "ends in standby with cg, arm and rx_on low");
  b.check(b.dut->band == band && b.code() == code && b.applied() == code && b.dut->cal_done,
          "loaded codes and cal_done kept");

  b.clear_watch();
  if (pin) b.stby_pin = false;
  else b.apb_write(R_CTRL, 0);
  const bool relocked = b.run_until([&] { return b.dut->locked && b.seq_state() == TRACK; }, 600);
  b.check(relocked && b.dut->cg && b.presets == 0 && b.dut->band == band && b.applied() == code,
          "wakes on the loaded codes without a search");
}

void case_load_stby_then_0(Bench& b, int gap_pclk) {
  // load and standby in one write, then standby released
  const int band = expected_band(2.4), code = expected_code(0.45) + 5;
  calibrate(b, 2.4, 0.45, 0.008);
  b.check(b.dut->cal_done, "calibrated at 2.4 GHz");
  b.clear_watch();
  bool searched = false;
  b.hook = [&] {
    searched |= b.seq_state() == BAND;
    return false;
  };
  b.apb_write(R_LOAD, codes_word(band, code));
  b.apb_write(R_CTRL, C_LOAD | C_STBY);
  for (int i = 0; i < gap_pclk; ++i) b.pclk_rise();
  b.apb_write(R_CTRL, 0);
  const bool relocked = b.run_until([&] { return b.dut->locked && b.seq_state() == TRACK; }, 1000);
  b.hook = nullptr;
  std::printf("    load|stby, then 0 after %d pclk: locked %d, band %d, code %d, presets in bands", gap_pclk,
              b.dut->locked, b.dut->band, b.applied());
  for (int preset_band : b.bands_preset) std::printf(" %d", preset_band);
  std::printf("\n");
  b.check(relocked && b.dut->cal_done && b.dut->cg && !searched, "wakes and locks without a search");
  b.check(b.dut->band == band && b.applied() == code, "on the loaded codes");
  b.check(std::all_of(b.bands_preset.begin(), b.bands_preset.end(), [&](int p) { return p == band; }),
          "presets only in the loaded band");
}

void case_start_in_stby(Bench& b, bool pin) {
  // a start written in standby runs on the wake
  calibrate(b, 2.4, 0.45, 0.008);
  b.check(b.dut->cal_done, "calibrated at 2.4 GHz");
  if (pin) b.stby_pin = true;
  else b.apb_write(R_CTRL, C_STBY);
  b.run_lclk(100);
  b.clear_watch();
  b.apb_write(R_CTRL, pin ? C_START : C_STBY | C_START);
  b.run_lclk(200);
  b.check(b.seq_state() == STBY && !b.dut->cg && !b.dut->arm && !b.dut->rx_on && b.presets == 0,
          "the start waits in standby");

  b.an.duty_in = 0.5;
  if (pin) b.stby_pin = false;
  else b.apb_write(R_CTRL, 0);
  const bool restarted = b.run_until([&] { return !b.dut->cal_done; }, 100);
  b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
  std::printf("    start in standby (%s): restarted %d, bands", pin ? "pin" : "register", restarted);
  for (int band : b.bands_preset) std::printf(" %d", band);
  std::printf(", band %d, code %d (right %d)\n", b.dut->band, b.applied(), expected_code(0.5));
  b.check(restarted && !b.bands_preset.empty() && b.bands_preset.front() == 0, "wake runs the kept start from band 0");
  b.check(b.dut->cal_done && b.dut->band == expected_band(2.4) && std::abs(b.applied() - expected_code(0.5)) <= 1,
          "calibrated again on the new duty");
}

// Outputs to the analog side, status left out
uint64_t drive_word(const Vctrl_pair* d) {
  return (uint64_t)d->arm << 24 | (uint64_t)d->rx_on << 23 | (uint64_t)d->vc_preset << 22 | (uint64_t)d->cg << 21 |
         (uint64_t)d->chop << 20 | (uint64_t)d->band << 16 | (uint64_t)d->trim_up << 8 | (uint64_t)d->trim_dn;
}

bool drained(const Bench& b) { return b.seq_state() == STBY && !b.dut->cg && !b.dut->arm && !b.dut->rx_on; }

// Released from standby: lclk to lock, whether it stayed at one period, and whether it searched
struct Wake {
  long lclk;
  bool locked, one_period, searched;
};

Wake release_and_relock(Bench& b, long max_lclk) {
  b.clear_watch();
  b.stby_pin = false;
  bool searched = false, two_periods = false;
  long n = 0;
  const std::function<bool()> outer = b.hook;
  b.hook = [&] {
    if (outer) outer();
    searched |= b.seq_state() == BAND;
    two_periods |= b.dut->locked && std::lround(b.an.delay_ps / b.an.period_ps()) != 1;
    return false;
  };
  const bool locked = b.run_until([&] { return ++n, b.dut->locked && b.seq_state() == TRACK; }, max_lclk);
  b.hook = nullptr;
  const bool one = locked && !two_periods && std::lround(b.an.delay_ps / b.an.period_ps()) == 1 &&
                   std::abs(b.an.error_ps) < DELTA_PS;
  return {n, locked, one, searched || b.presets > 0};
}

void case_long_standby(Bench& b, double ghz, long stby_lclk) {
  // 10 us of standby: nothing but the status moves
  calibrate(b, ghz, 0.45, 0.008);
  b.check(b.dut->cal_done && b.dut->locked, "calibrated");
  const int band = b.dut->band, held = b.applied();
  long n = 0, arm_at = 0, rx_at = 0, cg_at = 0;
  b.stby_pin = true;
  const bool entered = b.run_until([&] {
    ++n;
    if (!arm_at && !b.dut->arm) arm_at = n;
    if (!rx_at && !b.dut->rx_on) rx_at = n;
    if (!cg_at && !b.dut->cg) cg_at = n;
    return drained(b);
  }, 40);
  std::printf("    entry, lclk after the pin rises: arm low at %ld, rx_on low at %ld, cg low at %ld\n", arm_at, rx_at,
              cg_at);
  const uint64_t word = drive_word(b.dut);
  const double v_held = b.an.vctrl;
  long toggles = 0, not_stby = 0;
  b.hook = [&] {
    toggles += drive_word(b.dut) != word;
    not_stby += b.seq_state() != STBY;
    return false;
  };
  b.run_lclk(stby_lclk);
  b.hook = nullptr;
  const uint32_t status = b.apb_read(R_STATUS);
  std::printf("    %.1f GHz, %ld lclk (%.1f us) in standby: %ld lclk with an output changed, %ld out of STBY, band %d, "
              "code %d (held %d), vctrl %.4f -> %.4f V, STATUS 0x%02x\n", ghz, stby_lclk, stby_lclk * 8e-3 / ghz,
              toggles, not_stby, b.dut->band, b.code(), held, v_held, b.an.vctrl, status);
  b.check(entered, "standby drained with cg, arm and rx_on low");
  b.check(toggles == 0 && not_stby == 0, "no output to the analog side toggles in standby");
  b.check(b.dut->band == band && b.code() == held && b.applied() == held && !b.dut->chop, "band and code held");
  b.check(b.dut->cal_done && !b.dut->locked && (status & 0xC5) == 0x44, "STATUS shows stby and cal_done, not lock");

  long cg_up = 0, arm_up = 0, rx_up = 0;
  n = 0;
  b.hook = [&] {
    ++n;
    if (!cg_up && b.dut->cg) cg_up = n;
    if (!arm_up && b.dut->arm) arm_up = n;
    if (!rx_up && b.dut->rx_on) rx_up = n;
    return false;
  };
  const Wake wake = release_and_relock(b, 400);
  std::printf("    wake, lclk after the pin falls: cg high at %ld, arm at %ld, rx_on at %ld, locked at %ld; band %d, "
              "code %d\n", cg_up, arm_up, rx_up, wake.lclk, b.dut->band, b.applied());
  b.check(wake.locked && wake.one_period && !wake.searched, "relocks at one period without a search");
  b.check(b.dut->band == band && b.dut->cg, "held band, outputs on");
}

void case_wake_drifted(Bench& b, double ghz, double dv, double dline_ps) {
  // vctrl (held pump leakage) or the line (temperature, supply) moves during standby
  calibrate(b, ghz, 0.45, 0.008);
  b.check(b.dut->cal_done && b.dut->locked, "calibrated");
  const int band = b.dut->band, held = b.applied();
  const double v0 = b.an.vctrl;
  b.stby_pin = true;
  b.run_until([&] { return drained(b); }, 40);
  const long steps = 2000;
  for (long i = 0; i < steps; ++i) {
    b.an.vctrl += dv / steps;
    b.an.drift_ps += dline_ps / steps;
    b.run_lclk(1);
  }
  const double error_ps = Analog::line_delay(band, b.an.vctrl, b.an.drift_ps) - b.an.period_ps();
  const Wake wake = release_and_relock(b, CAL_MAX_LCLK);
  std::printf("    %.1f GHz, band %d: vctrl %.3f -> %+.0f mV, line %+.0f ps; at the wake %+.1f ps from one period; "
              "locked %d after %ld lclk, searched %d, band %d, vctrl %.3f V, D/T %.3f, code %d (held %d)\n",
              ghz, band, v0, dv * 1e3, dline_ps, error_ps, wake.locked, wake.lclk, wake.searched, b.dut->band,
              b.an.vctrl, b.an.delay_ps / b.an.period_ps(), b.applied(), held);
  if (!b.bands_preset.empty()) {
    std::printf("    presets in bands");
    for (int preset_band : b.bands_preset) std::printf(" %d", preset_band);
    std::printf("\n");
  }
  b.check(wake.locked && wake.one_period, "relocks at one period");
  if (dline_ps == 0.0) {
    // vctrl's drift: the held band tunes it out
    b.check(!wake.searched && b.dut->band == band, "without a band search");
    b.check(b.dut->cal_done && b.dut->cg && b.applied() == held, "held code, outputs on");
  } else {
    // the line's drift past the held band's tuning: calibration again, from band 0
    b.check(wake.searched && !b.bands_preset.empty() && b.bands_preset.front() == 0, "band search from band 0");
    b.check(b.dut->cal_done && b.dut->cg, "calibrated again, outputs on");
  }
}

void case_short_stby(Bench& b) {
  // pin pulses of 1 to 7 reference cycles at each phase of lclk: sampled once by the synchroniser or not at all
  calibrate(b, 2.4, 0.45, 0.008);
  b.check(b.dut->cal_done && b.dut->locked, "calibrated");
  const int band = b.dut->band;
  int ignored = 0, whole = 0, half = 0;
  for (int len = 1; len <= 7; ++len) {
    for (int phase = 0; phase < 8; ++phase) {
      b.run_until([&] { return b.dut->locked && b.seq_state() == TRACK; }, 400);
      b.run_lclk(3);
      b.run_ref((8 + phase - b.ref_cycles % 8) % 8);
      const int held = b.applied();
      bool arm_fell = false, rx_fell = false, cg_fell = false, reached = false;
      b.hook = [&] {
        arm_fell |= !b.dut->arm;
        rx_fell |= !b.dut->rx_on;
        cg_fell |= !b.dut->cg;
        reached |= drained(b) && b.code() == held;
        return false;
      };
      b.clear_watch();
      b.stby_pin = true;
      b.dut->stby = 1;
      b.dut->eval();
      b.run_ref(len);
      b.stby_pin = false;
      b.dut->stby = 0;
      b.dut->eval();
      b.run_lclk(20);
      const bool relocked = b.run_until([&] { return b.dut->locked && b.seq_state() == TRACK; }, 400);
      b.hook = nullptr;
      const bool none = !arm_fell && !rx_fell && !cg_fell;
      const bool full = reached && relocked && b.dut->cg && b.presets == 0 && b.dut->band == band;
      if (none) ++ignored;
      else if (full) ++whole;
      else {
        ++half;
        std::printf("    %d reference cycles from phase %d: arm fell %d, rx_on %d, cg %d, drained %d, relocked %d\n",
                    len, phase, arm_fell, rx_fell, cg_fell, reached, relocked);
      }
    }
  }
  std::printf("    56 pulses shorter than 1 lclk: %d ignored, %d taken whole (drained, woke, relocked), %d otherwise\n",
              ignored, whole, half);
  b.check(half == 0, "each short pulse ignored or taken whole");
  b.check(ignored > 0 && whole > 0, "both outcomes seen");
}

void case_stby_in_wake(Bench& b) {
  // standby asked again k lclk after the pin falls, while the wake drains and arms
  calibrate(b, 2.4, 0.45, 0.008);
  b.check(b.dut->cal_done && b.dut->locked, "calibrated");
  const int band = b.dut->band, held = b.applied();
  int good = 0;
  for (int k = 1; k <= 10; ++k) {
    b.stby_pin = true;
    b.run_until([&] { return drained(b); }, 40);
    b.run_lclk(20);
    b.clear_watch();
    b.stby_pin = false;
    b.run_lclk(k);
    const int seq = b.seq_state(), drain = b.drain_state();
    const bool cg = b.dut->cg, arm = b.dut->arm, rx_on = b.dut->rx_on;
    b.stby_pin = true;
    const bool back = b.run_until([&] { return drained(b); }, 40);
    b.run_lclk(50);
    const bool held_ok = drained(b) && b.dut->band == band && b.code() == held && b.applied() == held &&
                         b.dut->cal_done && b.presets == 0;
    std::printf("    again after %2d lclk (seq %d, drain %d, cg %d arm %d rx_on %d): back in standby %d, "
                "codes held %d\n", k, seq, drain, cg, arm, rx_on, back, held_ok);
    good += back && held_ok;
  }
  b.check(good == 10, "every request during the wake ends drained in standby with the codes held");
  const Wake wake = release_and_relock(b, 400);
  b.check(wake.locked && wake.one_period && !wake.searched && b.dut->band == band && b.applied() == held,
          "the last release relocks on the held codes");
}

void case_stby_in_trial(Bench& b) {
  // a tracking trial runs at a crossing's code when standby comes
  calibrate(b, 1.6, 0.45, 0.008);
  b.check(b.dut->cal_done && b.dut->locked, "calibrated");
  b.run_lclk(200);
  const bool in_trial = b.run_until([&] { return b.code() != b.applied(); }, 300);
  const int trial = b.code(), held = b.applied(), plain = b.cross_plain(), chopped = b.cross_chop();
  b.stby_pin = true;
  const bool entered = b.run_until([&] { return drained(b); }, 40);
  b.run_lclk(100);
  std::printf("    trial code %d (applied %d) when the pin rose: in standby code %d, applied %d, chop %d, crossings "
              "%d and %d (were %d and %d)\n", trial, held, b.code(), b.applied(), b.dut->chop, b.cross_plain(),
              b.cross_chop(), plain, chopped);
  b.check(in_trial && trial != held, "a trial was running");
  b.check(entered && b.code() == held && b.applied() == held && !b.dut->chop, "standby holds the applied code");
  b.check(b.cross_plain() == plain && b.cross_chop() == chopped, "the interrupted trial decides nothing");

  const Wake wake = release_and_relock(b, 400);
  b.check(wake.locked && !wake.searched && b.applied() == held, "wake relocks on the applied code");
  const bool trials = b.run_until([&] { return b.code() != b.applied(); }, 300);
  b.check(trials && b.dut->locked, "tracking trials resume");
}

// Reset asserted in one state of one machine, then a clean cold start
struct Target {
  const char* machine;
  int state;
};

void story(Bench& b) {
  // walks every state: fallback search, DCC, standby and wake, load, fail
  start_at(b, 1000.0 / 270.0, 0.45);
  b.run_until([&] { return b.seq_state() == TRACK; }, CAL_MAX_LCLK);
  b.run_lclk(400);
  b.stby_pin = true;
  b.run_lclk(100);
  b.stby_pin = false;
  b.run_until([&] { return b.seq_state() == TRACK; }, 2000);
  b.run_lclk(100);
  b.apb_write(R_LOAD, codes_word(0, 20));
  b.apb_write(R_CTRL, C_LOAD);
  b.run_until([&] { return b.seq_state() == LOAD; }, 100);
  b.run_until([&] { return b.seq_state() == TRACK; }, 2000);
  b.run_lclk(100);
  b.an.set_freq(4.5);
  b.run_until([&] { return b.seq_state() == FAIL; }, CAL_MAX_LCLK);
  b.run_lclk(50);
}

void case_reset_everywhere(Bench& b) {
  const std::vector<Target> targets = {
      {"seq", BAND},        {"seq", ENABLE},      {"seq", RELOCK},       {"seq", DCC},
      {"seq", TRACK},       {"seq", STBY_IN},     {"seq", STBY},         {"seq", WAKE},
      {"seq", LOAD},        {"seq", FAIL_IN},     {"seq", FAIL},         {"band_search", 1},
      {"band_search", 2},   {"band_search", 3},   {"band_search", 4},    {"band_search", 5},
      {"band_search", 6},   {"dcc_search", 1},    {"dcc_search", 2},     {"dcc_search", 3},
      {"dcc_search", 4},    {"dcc_search", 5},    {"drain_arm", 1},      {"drain_arm", 2},
      {"drain_arm", 3},     {"drain_arm", 4},     {"drain_arm", 5},      {"drain_arm", 6},
  };
  int reached = 0;
  for (const Target& target : targets) {
    auto state = [&]() {
      const std::string m = target.machine;
      if (m == "seq") return b.seq_state();
      if (m == "band_search") return b.band_state();
      if (m == "dcc_search") return b.dcc_state();
      return b.drain_state();
    };
    bool hit = false, cleared = false;
    b.hook = [&] {
      if (hit || state() != target.state) return false;
      // asynchronous assert between lclk edges
      hit = true;
      b.dut->rst_n = 0;
      b.dut->eval();
      cleared = b.outputs_at_reset() && b.seq_state() == BOOT;
      b.resync_watch();
      return true;
    };
    b.stby_pin = false;
    b.dut->psel = 0;
    story(b);
    b.hook = nullptr;
    b.halted = false;
    b.stby_pin = false;
    b.dut->psel = 0;
    b.check(hit, "state reached");
    if (!hit) {
      std::printf("    %s state %d: not reached\n", target.machine, target.state);
      continue;
    }
    ++reached;
    b.check(cleared, "outputs at their reset values while rst_n is low");
    b.an.set_freq(2.4);
    b.an.duty_in = 0.5;
    b.run_lclk(5);
    b.check(b.outputs_at_reset(), "held in reset");
    b.dut->rst_n = 1;
    b.dut->eval();
    b.clear_watch();
    b.bus_used = false;
    const bool done = b.run_until([&] { return b.dut->cal_done || b.dut->cal_fail; }, CAL_MAX_LCLK);
    b.check(done && b.dut->cal_done && b.dut->band == expected_band(2.4), "cold start after reset");
    b.check(!b.bands_preset.empty() && b.bands_preset.front() == 0, "search from band 0 after reset");
  }
  std::printf("    reset asserted in %d of %zu states, each followed by a cold start\n", reached, targets.size());
}

int main(int argc, char** argv) {
  VerilatedContext context;
  context.commandArgs(argc, argv);
  Bench b(&context);

  const std::vector<Case> cases = {
      {"cold start 1.6 GHz, 40 %", [](Bench& x) { case_cold(x, 1.6, 0.40, 1.0); }},
      {"cold start 2.4 GHz, 50 %", [](Bench& x) { case_cold(x, 2.4, 0.50, 1.0); }},
      {"cold start 3.2 GHz, 40 %", [](Bench& x) { case_cold(x, 3.2, 0.40, 1.0); }},
      {"cold start 1.6 GHz, 60 %, loop gain x3.5", [](Bench& x) { case_cold(x, 1.6, 0.60, 3.5); }},
      {"cold start 3.2 GHz, 55 %, loop gain x3.5", [](Bench& x) { case_cold(x, 3.2, 0.55, 3.5); }},
      {"cold starts 1.6 to 3.2 GHz, loop gain x1", [](Bench& x) { case_sweep(x, 1.0); }},
      {"cold starts 1.6 to 3.2 GHz, loop gain x3.5", [](Bench& x) { case_sweep(x, 3.5); }},
      {"cold starts 1.6 to 3.2 GHz, loop gain x0.85", [](Bench& x) { case_sweep(x, 0.85); }},
      {"input above the range, 4.0 GHz", [](Bench& x) { case_out_of_range(x, 4.0); }},
      {"input below the range, 1.2 GHz", [](Bench& x) { case_out_of_range(x, 1.2); }},
      {"low margin at the top of the range", case_low_margin},
      {"no lock with a 30 ps sampler offset", case_unlockable},
      {"drift after lock within the search margin", case_drift},
      {"two periods after an input step 1.6 to 3.2 GHz", case_two_periods},
      {"loss of lock and a full search", case_loss},
      {"restored calibration two periods long", case_stale_load},
      {"DCC at 40 % with +0.8 % detector offset", [](Bench& x) { case_dcc(x, 0.40, 0.008, false); }},
      {"DCC at 60 % with -0.8 % detector offset", [](Bench& x) { case_dcc(x, 0.60, -0.008, false); }},
      {"DCC at 30 %: saturation", [](Bench& x) { case_dcc(x, 0.30, 0.008, true); }},
      {"DCC at 72 %: saturation", [](Bench& x) { case_dcc(x, 0.72, -0.008, true); }},
      {"code load, standby and wake", case_load_standby},
      {"standby during the band search", [](Bench& x) { case_stby_in_search(x, BAND); }},
      {"standby during the DCC search", [](Bench& x) { case_stby_in_search(x, DCC); }},
      {"register read-back", case_registers},
      {"two periods during the DCC search", case_loss_in_dcc},
      {"tracking with no detector offset, then two periods", [](Bench& x) { case_track_loss(x, 0.0, 0.0); }},
      {"tracking with 0.05 % detector offset, then two periods", [](Bench& x) { case_track_loss(x, 0.0005, 0.0); }},
      {"tracking with a sampler disturbance at each trim step, then two periods",
       [](Bench& x) { case_track_loss(x, 0.008, 25.0); }},
      {"+0.8 % offset held, then +0.7 % duty, 1.6 GHz", [](Bench& x) { case_track_follow(x, 1.6, 0.008); }},
      {"-0.8 % offset held, then +0.7 % duty, 1.6 GHz", [](Bench& x) { case_track_follow(x, 1.6, -0.008); }},
      {"+0.8 % offset held, then +0.7 % duty, 3.2 GHz", [](Bench& x) { case_track_follow(x, 3.2, 0.008); }},
      {"+0.7 % duty step at 512 step times", case_track_phases},
      {"LOAD then stby after 0 pclk", [](Bench& x) { case_load_then_stby(x, 0, false); }},
      {"LOAD then stby after 4 pclk", [](Bench& x) { case_load_then_stby(x, 4, false); }},
      {"LOAD then stby after 20 pclk", [](Bench& x) { case_load_then_stby(x, 20, false); }},
      {"LOAD then the stby pin after 0 pclk", [](Bench& x) { case_load_then_stby(x, 0, true); }},
      {"load|stby then 0 at once", [](Bench& x) { case_load_stby_then_0(x, 0); }},
      {"load|stby then 0 after 40 pclk", [](Bench& x) { case_load_stby_then_0(x, 40); }},
      {"start in standby (pin)", [](Bench& x) { case_start_in_stby(x, true); }},
      {"start in standby (register)", [](Bench& x) { case_start_in_stby(x, false); }},
      {"standby 10 us at 1.6 GHz (2000 lclk)", [](Bench& x) { case_long_standby(x, 1.6, 2000); }},
      {"standby 10 us at 3.2 GHz (4000 lclk)", [](Bench& x) { case_long_standby(x, 3.2, 4000); }},
      {"wake with vctrl +30 mV, 1.6 GHz", [](Bench& x) { case_wake_drifted(x, 1.6, 0.030, 0.0); }},
      {"wake with vctrl -30 mV, 1.6 GHz", [](Bench& x) { case_wake_drifted(x, 1.6, -0.030, 0.0); }},
      {"wake with vctrl +30 mV, 3.2 GHz", [](Bench& x) { case_wake_drifted(x, 3.2, 0.030, 0.0); }},
      {"wake with vctrl -30 mV, 3.2 GHz", [](Bench& x) { case_wake_drifted(x, 3.2, -0.030, 0.0); }},
      {"wake with the line +100 ps, 2.4 GHz", [](Bench& x) { case_wake_drifted(x, 2.4, 0.0, 100.0); }},
      {"wake with the line -100 ps, 2.4 GHz", [](Bench& x) { case_wake_drifted(x, 2.4, 0.0, -100.0); }},
      {"stby pulses shorter than 1 lclk", case_short_stby},
      {"standby during the wake's drain and arm", case_stby_in_wake},
      {"standby during a tracking trial", case_stby_in_trial},
      {"reset in every state", case_reset_everywhere},
  };

  const char* only = std::getenv("LOGIC_CASE");
  std::vector<std::string> misses;
  for (const Case& c : cases) {
    if (only && std::string(c.name).find(only) == std::string::npos) continue;
    const int before = b.failures, checks = b.checks, order_before = b.order_errors,
              cosim_before = b.cosim_mismatches;
    std::printf("case %s\n", c.name);
    std::fflush(stdout);
    c.body(b);
    b.check(b.order_errors == order_before, "every band, preset and cg change drained and armed in order");
    b.check(b.cosim_mismatches == cosim_before, "ctrl_cosim's output vector matches ctrl while its bus is idle");
    std::printf("  %s: %d of %d checks failed\n", b.failures == before ? "pass" : "FAIL", b.failures - before,
                b.checks - checks);
    std::fflush(stdout);
    if (b.failures != before) misses.push_back(c.name);
  }

  // Every failing case is listed, and its checks count in failures
  std::printf("misses = %zu\n", misses.size());
  for (const std::string& name : misses) std::printf("  miss: %s\n", name.c_str());

  std::printf("checks %d, cases %zu; ctrl_cosim compared with ctrl at %ld lclk edges\n", b.checks, cases.size(),
              b.cosim_compared);
  std::printf("failures = %d\n", b.failures);
  return 0;
}
