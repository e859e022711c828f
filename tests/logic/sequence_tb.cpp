// Ideal charge model around the sequencer: two capacitors, a comparator with a
// fixed delay and pulse, and the clock. Prints one line a conversion.
#include "Vkonslope_logic.h"
#include "verilated.h"
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <vector>

struct result { double ratio, code; bool ovr; };

const double period = 50.0, dt = 0.01, iref = 30e-6, cap = 13e-12;

// two ideal capacitors and a comparator of fixed delay, pulse and hold
struct analog {
  double delay_ns, pulse_ns;
  double v1 = 0, v2 = 0, fire_at = -1, fall_at = -1, hold_until = -1;
  bool pulsing = false;

  void step(Vkonslope_logic &top, double t, double ratio) {
    double ib = iref * dt * 1e-9 / cap;
    if (top.in_on) v1 += ratio * ib;
    if (top.ref_on) { if (top.sel) v2 += ib; else v1 += ib; }
    if (top.rst1 || (top.cmp && top.sel)) v1 = 0;
    if (top.rst2 || (top.cmp && !top.sel)) v2 = 0;
    double cp = top.sel ? v2 : v1, cn = top.sel ? v1 : v2;
    bool held = top.rst_cmp || t < hold_until;
    if (!held && !pulsing && fire_at < 0 && cp > cn) fire_at = t + delay_ns;
    if (top.rst_cmp && !pulsing) fire_at = -1;
    if (fire_at >= 0 && t >= fire_at) { top.cmp = 1; pulsing = true; fire_at = -1; fall_at = t + pulse_ns; }
    if (pulsing && t >= fall_at) { top.cmp = 0; pulsing = false; hold_until = t + 3.0; }
  }
};

int main(int argc, char **argv) {
  Verilated::commandArgs(argc, argv);
  double ratio_list[] = {0.0, 0.0015, 0.0075, 0.01, 0.05, 0.25, 0.5, 0.7, 0.74, 0.749, 0.76, 0.9};
  double delay_ns = argc > 1 ? atof(argv[1]) : 10.0;
  double pulse_ns = argc > 2 ? atof(argv[2]) : 10.0;
  int failures = 0, passes = 0;
  std::vector<result> results;
  for (double ratio : ratio_list) {
    Vkonslope_logic top;
    top.pd = 1; top.en = 1; top.clk = 0; top.cmp = 0; top.eval();
    analog model{delay_ns, pulse_ns};
    double t = 0;
    int valid_seen = 0;
    bool valid_was = false;
    for (long n = 0; t < 30000.0; ++n, t = n * dt) {
      top.pd = t < 100.0;
      top.clk = fmod(t, period) < period / 2;
      model.step(top, t, ratio);
      top.eval();
      if (top.valid && !valid_was && valid_seen < 2) {
        ++valid_seen;
        results.push_back({ratio, double(top.code), bool(top.ovr)});
        printf("ratio %.3f ideal %7.1f code %4d ovr %d t_us %.2f\n", ratio, 2048.0 * ratio,
               int(top.code), int(top.ovr), t / 1000.0);
      }
      valid_was = top.valid;
    }
    if (valid_seen < 2) { printf("ratio %.3f: no result\n", ratio); ++failures; }
  }

  // in range: offset-free error within 1 LSB, offset within 2 LSB; zero input,
  // a sum of 16 codes or less, and above range: OVR with a saturated code
  double mean = 0;
  int in_range = 0;
  for (auto &r : results)
    if (2048.0 * r.ratio >= 16.0 && r.ratio < 0.749) { mean += r.code - 2048.0 * r.ratio; ++in_range; }
  mean = in_range ? mean / in_range : 1e9;
  printf("offset %.2f LSB over %d in-range codes\n", mean, in_range);
  for (auto &r : results) {
    bool ok;
    if (2048.0 * r.ratio < 16.0) ok = r.ovr && r.code == 0;
    else if (2048.0 * r.ratio > 1536.5) ok = r.ovr && r.code == 1535;
    else ok = !r.ovr && fabs(r.code - 2048.0 * r.ratio - mean) <= 1.0 && fabs(mean) <= 2.0;
    if (!ok) printf("MISS ratio %.3f code %.0f ovr %d\n", r.ratio, r.code, int(r.ovr));
    ok ? ++passes : ++failures;
  }

  // EN raised long after PD fell: the frame restarts on EN and the first code
  // must follow within 5 us of it
  {
    Vkonslope_logic top;
    top.pd = 1; top.en = 0; top.clk = 0; top.cmp = 0; top.eval();
    double t = 0, en_at = 7013.0, first = -1;
    analog model{delay_ns, pulse_ns};
    for (long n = 0; t < 20000.0 && first < 0; ++n, t = n * dt) {
      top.pd = t < 100.0;
      top.en = t >= en_at;
      top.clk = fmod(t, period) < period / 2;
      model.step(top, t, 0.3);
      top.eval();
      if (top.valid) first = t;
    }
    bool ok = first > en_at && first - en_at <= 5000.0;
    printf("late enable: first code %.2f us after EN %s\n", (first - en_at) / 1000.0, ok ? "ok" : "MISS");
    ok ? ++passes : ++failures;
  }

  // a comparator that never fires: the conversion is dropped at the frame end
  // with OVR, and the next frame starts again
  {
    Vkonslope_logic top;
    top.pd = 1; top.en = 1; top.clk = 0; top.cmp = 0; top.eval();
    double t = 0;
    int drops = 0;
    bool restarted = false, valid_was = false;
    for (long n = 0; t < 25000.0; ++n, t = n * dt) {
      top.pd = t < 100.0;
      top.clk = fmod(t, period) < period / 2;
      top.eval();
      if (top.valid && !valid_was && top.ovr && top.code == 1535) ++drops;
      valid_was = top.valid;
      if (drops == 1 && top.in_on) restarted = true;
    }
    bool ok = drops >= 2 && restarted;
    printf("stuck comparator: %d frames dropped with OVR, restart %s\n", drops, ok ? "ok" : "MISS");
    ok ? ++passes : ++failures;
  }

  printf("%d passed, %d failed\n", passes, failures);
  return failures ? 1 : 0;
}
