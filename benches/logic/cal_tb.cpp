// Self-checking Verilator testbench of moolark_cal around a model of the trim loop
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <limits>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "Vmoolark_cal.h"
#include "verilated.h"

namespace {

// times in ps
constexpr int64_t kPeriod = 1000000;
constexpr int64_t kHalf = kPeriod / 2;
constexpr int64_t kLatch = 20000;
constexpr int64_t kNever = std::numeric_limits<int64_t>::max();
constexpr int kMidScale = 32;
constexpr int kDecisions = 6;
constexpr int64_t kFirstDecision = 3 * kPeriod;  // two synchroniser edges and a settling cycle
constexpr double kCycleLimit = 12.0;
constexpr int64_t kWatched = 40 * kPeriod;  // after the last enable, for edges after done
constexpr int kShownFailures = 20;

// Our own uniform and normal draws from the 64-bit Mersenne twister, so that every compiler gives the same cases.
class Draw {
 public:
  explicit Draw(uint64_t seed) : engine_(seed) {}

  double uniform(double low, double high) {
    return low + (high - low) * static_cast<double>(engine_() >> 11) * 0x1.0p-53;
  }

  double normal(double sigma) {
    const double radius = std::sqrt(-2.0 * std::log(1.0 - uniform(0.0, 1.0)));
    return sigma * radius * std::cos(2.0 * M_PI * uniform(0.0, 1.0));
  }

  int64_t time(int64_t low, int64_t high) {
    return low + static_cast<int64_t>(uniform(0.0, 1.0) * static_cast<double>(high - low));
  }

  bool chance(double probability) { return uniform(0.0, 1.0) < probability; }

 private:
  std::mt19937_64 engine_;
};

// VS(code) = vs0 - slope * code, against the target through the comparator's offset
// The slope spans the DAC step of 2.37 to 2.47 mV over the corners with margin, the target spans the
// comparator's input range, and the offset has the comparator's budgeted sigma.
constexpr double kSlopeLow = 0.0020;
constexpr double kSlopeHigh = 0.0028;
constexpr double kTargetLow = 0.85;
constexpr double kTargetHigh = 1.20;
constexpr double kOffsetSigma = 0.002;

struct Loop {
  double vs0 = 1.1;
  double slope = 0.0025;
  double target = 1.0;
  double offset = 0.0;

  bool above(int code) const { return vs0 - slope * code + offset > target; }

  int expected() const {
    int best = 0;
    for (int code = 0; code < 64; ++code)
      if (above(code)) best = code;
    return best;
  }
};

struct Scenario {
  std::string kind;
  Loop loop;
  int64_t phase = 0;

  // EN dropped and raised again, with the loop before the drop
  bool drop = false;
  Loop first;
  int64_t drop_after = 0;
  int64_t drop_length = 0;

  // clock held at one level for a while
  bool stop = false;
  bool stop_high = false;
  int64_t stop_after = 0;
  int64_t stop_length = 0;
};

struct Outputs {
  int code;
  bool cal, cmp_en, done;
};

Outputs read(const Vmoolark_cal& dut) {
  const unsigned bus = dut.out_bus;
  return {static_cast<int>(bus & 0x3f), (bus >> 6 & 1) != 0, (bus >> 7 & 1) != 0, (bus >> 8 & 1) != 0};
}

struct Result {
  std::set<std::string> failures;
  bool done = false;
  double cycles = 0.0;
  int edges = 0;
  int code = -1;
};

// clock source with one optional stop, after the edge that reaches the stop level
class Clock {
 public:
  explicit Clock(const Scenario& scenario, int64_t stop_from)
      : stop_(scenario.stop), stop_high_(scenario.stop_high), stop_from_(stop_from),
        stop_length_(scenario.stop_length) {}

  int64_t next() const { return next_; }
  bool level() const { return level_; }

  void toggle() {
    level_ = !level_;
    int64_t interval = kHalf;
    if (stop_ && level_ == stop_high_ && next_ >= stop_from_) {
      interval += stop_length_;
      stop_ = false;
    }
    next_ += interval;
  }

 private:
  bool level_ = false;
  int64_t next_ = kPeriod;
  bool stop_;
  bool stop_high_;
  int64_t stop_from_;
  int64_t stop_length_;
};

Result run(const Scenario& scenario, int seed) {
  auto context = std::make_unique<VerilatedContext>();
  context->randReset(2);
  context->randSeed(seed);
  auto dut = std::make_unique<Vmoolark_cal>(context.get());
  Result result;
  auto check = [&](bool good, const char* what) {
    if (!good) result.failures.insert(what);
  };

  // EN plan
  const int64_t enable = 3 * kPeriod + scenario.phase;
  std::vector<std::pair<int64_t, bool>> en_changes = {{enable, true}};
  int64_t last_enable = enable;
  int64_t loop_change = kNever;
  if (scenario.drop) {
    loop_change = enable + scenario.drop_after;
    last_enable = loop_change + scenario.drop_length;
    en_changes.push_back({loop_change, false});
    en_changes.push_back({last_enable, true});
  }
  const int64_t stop_from = last_enable + scenario.stop_after;
  const int64_t end = last_enable + kWatched + (scenario.stop ? scenario.stop_length : 0);

  Clock clock(scenario, stop_from);
  bool en = false, cmp = false;
  size_t next_en = 0;
  int64_t decision_at = kNever;
  int decision_code = 0;
  bool comparator_clock = false;
  bool reset_settled = false;
  bool enabled_last = false;
  int64_t enabled_at = 0;
  int edges = 0, decisions = 0;
  bool done_seen = false;
  Outputs at_done{};
  Outputs last{};
  int64_t code_changed_at = 0;
  int64_t cal_fell_at = kNever;
  int code_at_release = -1;

  auto apply = [&]() {
    dut->in_bus = (cmp ? 4u : 0u) | (en ? 2u : 0u) | (clock.level() ? 1u : 0u);
    dut->eval();
  };
  apply();
  last = read(*dut);

  while (true) {
    const int64_t en_time = next_en < en_changes.size() ? en_changes[next_en].first : kNever;
    const int64_t now = std::min({clock.next(), en_time, decision_at});
    if (now > end) break;
    const Loop& loop = now < loop_change ? scenario.first : scenario.loop;

    // samples a half cycle after the last change
    const bool rising = clock.next() == now && !clock.level();
    const Outputs before = read(*dut);
    if (rising) {
      if (!en && reset_settled) {
        check(before.cal && before.code == kMidScale && !before.cmp_en && !before.done,
              "outputs not at reset while EN is low");
      }
    }

    // inputs at this instant
    bool en_rose = false, en_fell = false, falling = false;
    if (clock.next() == now) {
      falling = clock.level();
      clock.toggle();
    }
    if (en_time == now) {
      en = en_changes[next_en].second;
      en_rose = en;
      en_fell = !en;
      ++next_en;
    }
    if (decision_at == now) {
      cmp = loop.above(decision_code);
      decision_at = kNever;
    }
    apply();
    Outputs out = read(*dut);

    if (falling && !en) reset_settled = true;
    if (en_rose && now == last_enable) {
      enabled_last = true;
      enabled_at = now;
    }
    if (rising && enabled_last && now > enabled_at) ++edges;

    // the DAC and the comparator clock gate see changes only on the falling edge
    if (rising && reset_settled && !en_fell) {
      check(out.code == before.code && out.cal == before.cal && out.cmp_en == before.cmp_en,
            "outputs changed on a rising CLK edge");
    }
    if (out.code != last.code) code_changed_at = now;
    if (enabled_last && last.cal && !out.cal) {
      cal_fell_at = now;
      code_at_release = out.code;
    }
    if (enabled_last && en && cal_fell_at != kNever) check(out.code == code_at_release, "code moved after cal fell");
    if (enabled_last && en && decisions < kDecisions) check(out.cal, "cal low before the search ended");

    // EN low clears the block at once
    if (en_fell) {
      check(out.cal && out.code == kMidScale && !out.cmp_en && !out.done, "EN low did not clear the outputs");
      reset_settled = true;
    }

    // comparator, fired by CLK and cmp_en, held until cmp_en falls
    // Random start values can pair a cleared en_sync with a live state until the first falling edge, which the
    // level-sensitive clear in silicon never allows, so the comparator is judged only once reset has settled.
    const bool comparator_clock_now = clock.level() && out.cmp_en;
    if (comparator_clock_now && !comparator_clock && reset_settled) {
      check(rising, "cmp_en rose while CLK was high");
      check(en, "comparator clocked with EN low");
      check(out.cal, "comparator clocked with cal low");
      check(!done_seen, "comparator clocked after done");
      check(now - code_changed_at >= kHalf, "comparator clocked less than half a cycle after a code change");
      decision_code = rising ? before.code : out.code;
      decision_at = now + kLatch;
      if (enabled_last && decisions++ == 0) {
        check(now - enabled_at >= kFirstDecision, "first decision before the settling cycle");
      }
    }
    comparator_clock = comparator_clock_now;
    if (!out.cmp_en && (cmp || decision_at != kNever)) {
      cmp = false;
      decision_at = kNever;
      apply();
      const Outputs cleared = read(*dut);
      check(cleared.code == out.code && cleared.cal == out.cal && cleared.done == out.done,
            "outputs moved with the comparator's clear");
      out = cleared;
    }

    // done and after
    if (enabled_last && en) {
      if (out.done && !done_seen) {
        done_seen = true;
        at_done = out;
        result.done = true;
        result.cycles = static_cast<double>(now - enabled_at) / kPeriod;
        result.edges = edges;
        result.code = out.code;
        check(decisions == kDecisions, "not six comparator decisions before done");
        check(cal_fell_at != kNever && now - cal_fell_at >= kPeriod, "cal fell less than a cycle before done");
        check(out.code == scenario.loop.expected(), "wrong final code");
      }
      if (done_seen) {
        check(out.done && !out.cal && !out.cmp_en && out.code == at_done.code, "outputs moved after done");
      }
    }
    last = out;
  }

  check(result.done, "no done");
  if (result.done) {
    check(result.edges <= kCycleLimit, "more than 12 clock cycles to done");
    if (!scenario.stop) check(result.cycles <= kCycleLimit, "done later than 12 clock periods after EN");
  }
  return result;
}

// loops over the trim range of the corners (codes 20 to 46) and of the crossings (24 to 42), with margin
Loop draw_loop(Draw& draw) {
  Loop loop;
  loop.slope = draw.uniform(kSlopeLow, kSlopeHigh);
  loop.target = draw.uniform(kTargetLow, kTargetHigh);
  double threshold;
  if (draw.chance(0.8))
    threshold = draw.uniform(14.0, 52.0);
  else if (draw.chance(0.5))
    threshold = draw.uniform(-8.0, 0.0);
  else
    threshold = draw.uniform(63.0, 71.0);
  loop.vs0 = loop.target + loop.slope * threshold;
  loop.offset = draw.normal(kOffsetSigma);
  return loop;
}

// EN phases after a rising CLK edge: a sweep of the period and the instants beside both edges
std::vector<int64_t> en_phases() {
  std::vector<int64_t> phases;
  for (int step = 0; step < 50; ++step) phases.push_back(step * kPeriod / 50);
  for (int64_t near : {int64_t{1}, int64_t{1000}, kHalf - 1000, kHalf - 1, kHalf + 1, kPeriod - 1000, kPeriod - 1})
    phases.push_back(near);
  return phases;
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  Draw draw(20261225);
  const std::vector<int64_t> phases = en_phases();
  std::vector<Scenario> scenarios;
  auto next_phase = [&]() { return phases[scenarios.size() % phases.size()]; };

  // thresholds 0.3 and 0.7 LSB above every code, and beyond both ends
  for (int code = -3; code <= 66; ++code) {
    for (double fraction : {0.3, 0.7}) {
      Scenario scenario;
      char kind[40];
      std::snprintf(kind, sizeof kind, "threshold at code %.1f", code + fraction);
      scenario.kind = kind;
      scenario.loop.slope = draw.uniform(kSlopeLow, kSlopeHigh);
      scenario.loop.target = draw.uniform(kTargetLow, kTargetHigh);
      scenario.loop.vs0 = scenario.loop.target + scenario.loop.slope * (code + fraction);
      scenario.phase = next_phase();
      scenario.first = scenario.loop;
      scenarios.push_back(scenario);
    }
  }

  // every EN phase on a few loops
  for (int repeat = 0; repeat < 20; ++repeat) {
    for (int64_t phase : phases) {
      Scenario scenario;
      scenario.kind = "EN phase " + std::to_string(phase) + " ps";
      scenario.loop = draw_loop(draw);
      scenario.first = scenario.loop;
      scenario.phase = phase;
      scenarios.push_back(scenario);
    }
  }

  // loops drawn over the range
  for (int index = 0; index < 3000; ++index) {
    Scenario scenario;
    scenario.kind = "random loop";
    scenario.loop = draw_loop(draw);
    scenario.first = scenario.loop;
    scenario.phase = next_phase();
    scenarios.push_back(scenario);
  }

  // EN dropped at any point of a calibration and raised again on another loop
  for (int index = 0; index < 1000; ++index) {
    Scenario scenario;
    scenario.kind = "EN dropped and raised";
    scenario.first = draw_loop(draw);
    scenario.loop = draw_loop(draw);
    scenario.phase = next_phase();
    scenario.drop = true;
    scenario.drop_after = draw.time(1000, 12 * kPeriod);
    scenario.drop_length = draw.chance(0.2) ? draw.time(1000, 20000) : draw.time(20000, 3 * kPeriod);
    scenarios.push_back(scenario);
  }

  // clock stopped high or low for microseconds during a calibration
  for (int index = 0; index < 1000; ++index) {
    Scenario scenario;
    scenario.kind = "clock stopped";
    scenario.loop = draw_loop(draw);
    scenario.first = scenario.loop;
    scenario.phase = next_phase();
    scenario.stop = true;
    scenario.stop_high = draw.chance(0.5);
    scenario.stop_after = draw.time(0, 11 * kPeriod);
    scenario.stop_length = draw.time(kPeriod, 20 * kPeriod);
    scenarios.push_back(scenario);
  }

  int failures = 0, shown = 0;
  double cycles_max = 0.0;
  int edges_max = 0;
  for (size_t index = 0; index < scenarios.size(); ++index) {
    const Scenario& scenario = scenarios[index];
    const Result result = run(scenario, static_cast<int>(index) + 1);
    failures += static_cast<int>(result.failures.size());
    if (result.done && !scenario.stop) cycles_max = std::max(cycles_max, result.cycles);
    if (result.done) edges_max = std::max(edges_max, result.edges);
    for (const std::string& failure : result.failures) {
      if (shown++ < kShownFailures) {
        std::fprintf(stderr, "case %zu (%s, EN phase %lld ps, expected %d, got %d): %s\n", index,
                     scenario.kind.c_str(), static_cast<long long>(scenario.phase), scenario.loop.expected(),
                     result.code, failure.c_str());
      }
    }
  }

  std::printf("calibrations_checked = %zu\n", scenarios.size());
  std::printf("en_phases_swept = %zu\n", phases.size());
  std::printf("cal_cycles_max = %.4f\n", cycles_max);
  std::printf("cal_edges_max = %d\n", edges_max);
  std::printf("bench_failures = %d\n", failures);

  // A failed check must also fail make, so that a run by hand cannot pass for a clean one.
  return failures == 0 ? 0 : 1;
}
