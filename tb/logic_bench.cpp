// Controller bench around a behavioural loop

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "Vbench_top.h"
#include "verilated.h"

namespace {

// reference and ring
constexpr double kRefPeriodPs = 20000.0;
constexpr double kRefMhz = 50.0;
constexpr double kFastestMhz = 960.0;
constexpr double kBankSlope = 0.04057;
constexpr double kFineReach = 0.08;

// helper and sampler loops, per reference cycle
constexpr double kHelperProportional = 0.3;
constexpr double kHelperIntegral = 0.02;
constexpr double kSamplerProportional = 0.3;
constexpr double kSamplerIntegral = 0.02;
constexpr double kDeadZone = 0.15;

// controller register addresses and states
constexpr int kCtrl = 0;
constexpr int kDivide = 1;
constexpr int kBand = 2;
constexpr int kTrim = 3;
constexpr int kStatus = 4;
constexpr int kState = 5;
constexpr int kCount = 6;
constexpr int kStateFeedback = 1;
constexpr int kStateRelease = 3;
constexpr int kStateArm = 4;
constexpr int kStateFire = 5;
constexpr int kStateSearch = 6;
constexpr int kStateNeighbour = 7;
constexpr int kStatePreset = 8;
constexpr int kStateHelper = 9;
constexpr int kStateDeclare = 10;
constexpr int kStateLocked = 11;
constexpr int kStateNoBand = 12;
constexpr int kStateHold = 13;

// Settings of one case
struct Scenario {
  double corner = 1.0;
  int first_pulses = 1;
  double count_error = 0.0;
};

double wrap(double x) { return x - std::floor(x + 0.5); }
double clamp(double x, double limit) { return std::max(-limit, std::min(limit, x)); }

// Behavioural ring, divider, helper and sampler around the controller
class Loop {
 public:
  explicit Loop(const Scenario& scenario) : scenario_(scenario), top_(new Vbench_top) {
    top_->ref_clk = 0;
    top_->rst_n = 0;
    top_->div_clk = 0;
    top_->pump_pulse = 0;
    top_->gap_short = 0;
    top_->lo = 0;
    top_->bus_write = 0;
    top_->trim_start = 0;
    top_->trim_track = 0;
    top_->trim_gap = 0;
    top_->eval();
    for (int i = 0; i < 3; i++) Cycle();
    top_->rst_n = 1;
    top_->eval();

    // the reset synchroniser releases on the second edge
    for (int i = 0; i < 3; i++) Cycle();
  }

  ~Loop() { top_->final(); }

  Vbench_top* top() { return top_.get(); }
  long cycles() const { return cycles_; }
  int pulses() const { return pulses_; }
  int stale_launches() const { return stale_launches_; }
  int fires() const { return fires_; }
  double gap_threshold = 40.0;
  double supply_step = 0.0;
  double phase_hit = 0.0;
  bool pump_seen = false;

  double BandMhz(int code) const {
    return kFastestMhz * scenario_.corner / (1.0 + kBankSlope * code);
  }
  double RingMhz() const { return BandMhz(band_) * (1.0 + tune_) * (1.0 + supply_step); }

  // One reference cycle: the interval's divided and pump edges, the falling edge, then the rising edge.
  void Cycle() {
    double period = kRefPeriodPs * (1.0 + phase_hit);
    phase_hit = 0.0;
    double ring_per_ps = pulses_ * RingMhz() * 1e-6;
    double divided_per_ps = divider_on_ ? ring_per_ps / n_ : 0.0;
    if (preset_) divided_per_ps *= 1.0 + scenario_.count_error;

    struct Event {
      double time;
      int kind;
      int level;
    };
    std::vector<Event> events;
    events.push_back({period / 2, 0, 0});
    if (pump_now_) {
      events.push_back({1000.0, 1, 1});
      events.push_back({3000.0, 1, 0});
    }
    if (divided_per_ps > 0) {
      double end = divided_ + divided_per_ps * period;
      for (long half = static_cast<long>(std::floor(divided_ * 2)) + 1; half <= end * 2; half++) {
        double time = (half / 2.0 - divided_) / divided_per_ps;
        events.push_back({time, 2, (half % 2 == 0) ? 1 : 0});
      }
    }
    std::sort(events.begin(), events.end(),
              [](const Event& a, const Event& b) { return a.time < b.time; });
    for (const Event& event : events) {
      if (event.kind == 0) top_->ref_clk = 0;
      if (event.kind == 1) top_->pump_pulse = event.level;
      if (event.kind == 2) top_->div_clk = event.level;
      top_->eval();
    }

    // loops at the rising edge, with the controls of the cycle that ends
    double ring_advance = ring_per_ps * period;
    double divided_advance = divided_per_ps * period;
    ring_ += ring_advance;
    divided_ += divided_advance;
    sampler_phase_ += ring_advance - n_;
    pump_now_ = false;
    if (divider_on_) {
      detector_ = std::max(-1.0, std::min(1.0, detector_ + divided_advance - 1.0));
    }
    double pump = 0.0;
    double kick = 0.0;
    if (preset_) {
      integral_ = 0.0;
    } else if (divider_on_) {
      pump = detector_;
      if (dead_zone_) {
        pump = std::fabs(detector_) > kDeadZone ? detector_ - std::copysign(kDeadZone, detector_) : 0.0;
        if (pump != 0.0) {
          pump_now_ = true;
          pump_seen = true;
        }
      }
      integral_ -= kHelperIntegral * pump;
      kick -= kHelperProportional * pump;
    }
    if (sampler_ && pulses_ > 0) {
      double error = wrap(sampler_phase_);
      integral_ -= kSamplerIntegral / n_ * error;
      kick -= kSamplerProportional / n_ * error;
    }
    integral_ = clamp(integral_, kFineReach);
    tune_ = preset_ ? 0.0 : clamp(integral_ + kick, kFineReach);

    // phases and gap detector at the edge
    int lo = 0;
    if (pulses_ > 0) {
      double turn = ring_ / pulses_;
      for (int j = 0; j < pulses_; j++) {
        double position = turn + static_cast<double>(j) / pulses_;
        position -= std::floor(position);
        lo |= 1 << static_cast<int>(std::floor(position * 4.0));
      }
    }
    top_->lo = lo;
    top_->gap_short = (pulses_ > 0 && top_->trim >= gap_threshold) ? 1 : 0;
    top_->ref_clk = 1;
    top_->eval();
    cycles_++;

    // controls for the next cycle
    bool fire = top_->fire;
    if (top_->fb) pulses_ = 0;

    // the idle hold resets every gate
    if (!top_->idle_b) pulses_ = 0;
    if (fire && !fire_before_ && !top_->fb && top_->idle_b) {
      pulses_ = fires_ == 0 ? scenario_.first_pulses : 1;
      fires_++;
      ring_ = 0.0;
      sampler_phase_ = 0.0;
    }
    fire_before_ = fire;

    // A bank unit switched onto crit outside the idle hold keeps a stale voltage and launches one more pulse.
    if (top_->band != band_ && top_->idle_b && !top_->fb) {
      pulses_++;
      stale_launches_++;
    }
    if (!top_->fll_en) {
      divided_ = 0.0;
      detector_ = 0.0;
      top_->div_clk = 0;
    }
    divider_on_ = top_->fll_en;
    preset_ = top_->preset;
    dead_zone_ = top_->dz_en;
    sampler_ = top_->sspd_en;
    band_ = top_->band;
    n_ = top_->n;
  }

  void Run(long count) {
    for (long i = 0; i < count; i++) Cycle();
  }

  // Run until a condition holds; false if it never does.
  bool RunUntil(const std::function<bool()>& done, long limit) {
    for (long i = 0; i < limit; i++) {
      if (done()) return true;
      Cycle();
    }
    return done();
  }

  void Write(int address, int data) {
    top_->bus_address = address;
    top_->bus_write_data = data;
    top_->bus_write = 1;
    Cycle();
    top_->bus_write = 0;
  }

  int Read(int address) {
    top_->bus_address = address;
    top_->eval();
    return top_->bus_read_data;
  }

  double TargetMhz() const { return kRefMhz * n_; }

 private:
  Scenario scenario_;
  std::unique_ptr<Vbench_top> top_;
  long cycles_ = 0;
  int pulses_ = 0;
  int fires_ = 0;
  int stale_launches_ = 0;
  bool fire_before_ = false;
  bool divider_on_ = false;
  bool preset_ = true;
  bool dead_zone_ = false;
  bool sampler_ = false;
  bool pump_now_ = false;
  int band_ = 0;
  int n_ = 10;
  double ring_ = 0.0;
  double divided_ = 0.0;
  double detector_ = 0.0;
  double sampler_phase_ = 0.0;
  double integral_ = 0.0;
  double tune_ = 0.0;
};

// Checks of one case
class Case {
 public:
  explicit Case(std::string name) : name_(std::move(name)) {
    std::printf("case %s: running\n", name_.c_str());
    std::fflush(stdout);
  }
  void Check(bool good, const std::string& what) {
    checks_++;
    if (!good) misses_.push_back(what);
  }
  void Note(const std::string& text) {
    std::printf("  %s\n", text.c_str());
    std::fflush(stdout);
  }
  bool Finish() {
    if (misses_.empty()) {
      std::printf("case %s: pass, %d checks\n", name_.c_str(), checks_);
    } else {
      for (const std::string& miss : misses_) {
        std::printf("case %s: FAIL: %s\n", name_.c_str(), miss.c_str());
      }
    }
    std::fflush(stdout);
    return misses_.empty();
  }

 private:
  std::string name_;
  int checks_ = 0;
  std::vector<std::string> misses_;
};

std::string Format(const char* format, double a, double b = 0, double c = 0) {
  char text[200];
  std::snprintf(text, sizeof text, format, a, b, c);
  return text;
}

// Start a loop with N and wait for lock; returns the cycles taken, or -1.
long StartAndLock(Loop& loop, int n, long limit) {
  loop.Write(kDivide, n);
  loop.Write(kCtrl, 1);
  long start = loop.cycles();
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, limit);
  return locked ? loop.cycles() - start : -1;
}

// The band's relative offset from the target at v_preset
double BandOffset(const Loop& loop, int code) { return loop.BandMhz(code) / loop.TargetMhz() - 1.0; }

// No neighbour of the band is nearer the target by more than two counts of a 64-cycle window.
bool NearestBand(const Loop& loop, int band) {
  double nearest = std::fabs(BandOffset(loop, band));
  for (int code = std::max(0, band - 1); code <= std::min(63, band + 1); code++) {
    nearest = std::min(nearest, std::fabs(BandOffset(loop, code)));
  }
  return std::fabs(BandOffset(loop, band)) <= nearest + 2.0 / 64;
}

// Record the band at the end of the search, when preset first falls.
int SearchedBand(Loop& loop, long limit) {
  loop.RunUntil([&] { return !loop.top()->preset || loop.top()->no_band; }, limit);
  return loop.top()->band;
}

bool ColdStart(int n) {
  Case test("cold_start_n" + std::to_string(n));
  Scenario scenario;
  Loop loop(scenario);
  loop.Write(kDivide, n);
  loop.Write(kCtrl, 1);
  long start = loop.cycles();
  int band = SearchedBand(loop, 2000);
  long search = loop.cycles() - start;
  double offset = BandOffset(loop, band);
  test.Note(Format("band %.0f after %.0f cycles, %.2f%% from the target at v_preset", band, search,
                   offset * 100));
  test.Check(std::fabs(offset) <= 0.052, "searched band more than 5.2% from the target");
  test.Check(NearestBand(loop, band), "a neighbouring band is nearer by more than two counts");
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 1000 - search);
  long lock_time = loop.cycles() - start;
  test.Note(Format("locked %.0f after %.0f reference cycles (%.2f us)", locked, lock_time, lock_time * 0.02));
  test.Check(locked, "not locked within 1000 reference cycles (20 us)");
  test.Check(loop.top()->trim == 39, "trim search did not end at 39 with gap_short from code 40");
  loop.Run(500);
  double error = loop.RingMhz() / loop.TargetMhz() - 1.0;
  test.Note(Format("ring %.3f MHz, %.1f ppm, trim %.0f", loop.RingMhz(), error * 1e6, loop.top()->trim));
  test.Check(loop.top()->locked && !(loop.Read(kStatus) & 2), "lock lost within 500 cycles");
  test.Check(std::fabs(error) < 100e-6, "ring more than 100 ppm from N times the reference");
  test.Check(loop.pulses() == 1, "not one pulse in the ring");
  test.Check(!loop.pump_seen, "pump pulse inside the dead zone in a clean lock");
  return test.Finish();
}

bool BankEnd(const std::string& name, double corner, int n, bool reachable, int end) {
  Case test(name);
  Scenario scenario;
  scenario.corner = corner;
  Loop loop(scenario);
  long lock_time = StartAndLock(loop, n, reachable ? 3000 : 6000);
  bool no_band = loop.RunUntil([&] { return loop.top()->no_band; }, reachable ? 500 : 6000);
  int state = loop.Read(kState) & 15;
  test.Note(Format("band %.0f, cycles to lock %.0f (-1 for never), no_band %.0f", loop.top()->band, lock_time,
                   no_band));
  test.Check(loop.top()->band == end, "search did not end at the end of the bank");
  if (reachable) {
    test.Check(lock_time >= 0 && loop.top()->locked, "not locked at the end of the bank");
    test.Check(!no_band && !(loop.Read(kStatus) & 4), "no_band raised for a reachable band");
  } else {
    test.Check(no_band && (loop.Read(kStatus) & 4), "no_band not raised");
    test.Check(lock_time < 0 && !loop.top()->locked, "locked outside the reach");
    test.Check(state == kStateNoBand, "sequencer not stopped in its no_band state");
    test.Check(loop.top()->fb && !loop.top()->fire, "ring not held in feedback mode after no_band");
  }
  return test.Finish();
}

bool CountError(const std::string& name, double corner, int n, double count_error) {
  Case test(name);
  Scenario scenario;
  scenario.corner = corner;
  scenario.count_error = count_error;
  Loop loop(scenario);
  loop.Write(kDivide, n);
  loop.Write(kCtrl, 1);
  int band = SearchedBand(loop, 2000);
  double offset = BandOffset(loop, band);
  test.Note(Format("count error %.1f%%, band %.0f, %.2f%% from the target at v_preset", count_error * 100, band,
                   offset * 100));
  test.Check(std::fabs(offset) < kFineReach, "searched band outside the fine-tune reach");
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 3000);
  test.Check(locked, "not locked");
  test.Check(!loop.top()->no_band, "no_band raised");
  return test.Finish();
}

// R4: the last trial of the search is a whole step fast, and only the neighbouring code is near.
bool WholeStep() {
  Case test("r4_search_ends_a_step_fast");
  Scenario scenario;
  // band 3 lies 3.85% above 400 MHz and band 4 0.2% below
  scenario.corner = 400.0 * 1.0385 * (1.0 + kBankSlope * 3) / kFastestMhz;
  Loop loop(scenario);
  loop.Write(kDivide, 8);
  loop.Write(kCtrl, 1);
  int band = SearchedBand(loop, 2000);
  test.Note(Format("band %.0f, %.2f%% from the target at v_preset", band, BandOffset(loop, band) * 100));
  test.Check(band == 4, "search did not keep the nearer neighbouring band 4");
  test.Check(NearestBand(loop, band), "a neighbouring band is nearer by more than two counts");
  test.Check(loop.RunUntil([&] { return loop.top()->locked; }, 1000), "not locked");
  return test.Finish();
}

bool DeadZoneBalance() {
  Case test("c1_pump_pulse_after_handover");
  Loop loop(Scenario{});
  test.Check(StartAndLock(loop, 10, 1500) > 0, "no first lock");
  loop.Run(200);
  loop.Write(kStatus, 2);

  // A supply step moves the ring by 4%: the sampler slips and the helper pumps inside its dead zone.
  loop.supply_step = 0.04;
  long step = loop.cycles();
  bool count_wrong = false;
  bool dropped = loop.RunUntil([&] {
    count_wrong = count_wrong || loop.Read(kCount) != 32;
    return !loop.top()->locked;
  }, 200);
  long drop = loop.cycles() - step;
  test.Note(Format("lock cleared %.0f cycles after the step, pump pulse seen %.0f, a window count other than 32 %.0f",
                   drop, loop.pump_seen, count_wrong));
  test.Check(dropped && drop < 64, "locked still high 64 cycles after the step");
  test.Check(loop.pump_seen, "the model delivered no pump pulse");
  loop.Run(3);
  test.Check(!loop.top()->dz_en && !loop.top()->sspd_en, "dead zone or sampler still on after the loss");
  test.Check(loop.Read(kStatus) & 2, "lost not set");
  bool again = loop.RunUntil([&] { return loop.top()->locked; }, 1000);
  test.Note(Format("locked again %.0f cycles after the step", loop.cycles() - step));
  test.Check(again, "not locked again within 1000 cycles");
  double error = 0;
  loop.Run(300);
  error = loop.RingMhz() / loop.TargetMhz() - 1.0;
  test.Check(loop.top()->locked && std::fabs(error) < 100e-6, "not held in lock after the step");
  return test.Finish();
}

bool TrimTracking() {
  Case test("c4_trim_tracking");
  Loop loop(Scenario{});
  test.Check(StartAndLock(loop, 10, 1500) > 0, "no lock");
  test.Check(loop.top()->trim == 39, "trim search did not end at 39");
  loop.Run(300);

  // temperature rise: the gap closes one trim code every 150 cycles
  bool held = true;
  int highest = 0;
  for (int step = 0; step < 10; step++) {
    loop.gap_threshold -= 1.0;
    for (int i = 0; i < 150; i++) {
      loop.Cycle();
      held = held && loop.top()->locked;
    }
  }
  for (int i = 0; i < 1000; i++) {
    loop.Cycle();
    held = held && loop.top()->locked;
    if (i >= 500) highest = std::max(highest, static_cast<int>(loop.top()->trim));
  }
  test.Note(Format("gap_short from code %.0f, trim %.0f, highest trim over the last 500 cycles %.0f",
                   loop.gap_threshold, loop.top()->trim, highest));
  test.Check(held, "lock lost while trim tracked");
  test.Check(highest <= loop.gap_threshold && loop.top()->trim >= loop.gap_threshold - 1,
             "trim did not follow the gap to within one code");
  return test.Finish();
}

bool FalseLocks() {
  Case test("c5_false_locks_beyond_last_band");
  Scenario scenario;
  // The slowest band at the fine-tune limit stays 0.3% above 650 MHz.
  scenario.corner = 650.0 * 1.003 / (1.0 - kFineReach) * (1.0 + kBankSlope * 63) / kFastestMhz;
  Loop loop(scenario);
  loop.Write(kDivide, 13);
  loop.Write(kCtrl, 1);
  int handovers = 0;
  bool before = false;
  bool no_band = loop.RunUntil([&] {
    if (loop.top()->dz_en && !before) handovers++;
    before = loop.top()->dz_en;
    return loop.top()->no_band;
  }, 20000);
  test.Note(Format("handovers %.0f, no_band %.0f after %.0f cycles", handovers, no_band, loop.cycles()));
  test.Check(handovers >= 1, "the case gave no false lock");
  test.Check(no_band, "no_band not raised within 20000 cycles");
  test.Check(loop.top()->band == 63, "not at the slowest band");
  return test.Finish();
}

bool PhaseHit() {
  Case test("phase_hit");
  Loop loop(Scenario{});
  test.Check(StartAndLock(loop, 10, 1500) > 0, "no lock");
  loop.Run(300);
  test.Check(((loop.Read(kState) >> 4) & 3) == 0, "failures not zero before the hit");

  // reference edge 5 ns late
  loop.phase_hit = 0.25;
  long hit = loop.cycles();
  bool dropped = loop.RunUntil([&] { return !loop.top()->locked; }, 100);
  test.Check(dropped, "lock not cleared by the phase hit");
  bool again = loop.RunUntil([&] { return loop.top()->locked; }, 1000);
  test.Note(Format("lock cleared, locked again %.0f cycles after the hit", loop.cycles() - hit));
  test.Check(again, "not locked again within 1000 cycles");
  int failures = (loop.Read(kState) >> 4) & 3;
  test.Check(failures == 1, "the loss did not count as a failed reacquisition");
  test.Check(loop.Read(kStatus) & 2, "lost not set");

  // C5: the count clears only after a long hold
  loop.Run(2000);
  test.Check(((loop.Read(kState) >> 4) & 3) == 1, "failure count cleared before the long hold");
  loop.Run(2200);
  test.Check(((loop.Read(kState) >> 4) & 3) == 0, "failure count not cleared after 4096 locked cycles");
  test.Check(loop.top()->locked, "lock not held");
  return test.Finish();
}

bool NewDivide() {
  Case test("n_change_while_locked");
  Loop loop(Scenario{});
  test.Check(StartAndLock(loop, 10, 1500) > 0, "no lock");
  loop.Run(200);
  int band_before = loop.top()->band;
  loop.Write(kDivide, 12);
  test.Check(loop.top()->n == 12, "n output not 12");
  bool searching = loop.RunUntil([&] { return (loop.Read(kState) & 15) == kStateSearch; }, 10);
  test.Check(searching, "band search not restarted within 10 cycles");
  long start = loop.cycles();
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 1500);
  loop.Run(200);
  double error = loop.RingMhz() / 600.0 - 1.0;
  test.Note(Format("band %.0f to %.0f, locked %.0f cycles after the write", band_before, loop.top()->band,
                   loop.cycles() - start - 200));
  test.Check(locked && loop.top()->locked, "not locked at N = 12");
  test.Check(std::fabs(error) < 100e-6, "ring not at 600 MHz");
  test.Check(loop.top()->band != band_before, "band did not change");
  return test.Finish();
}

bool BadDivide() {
  Case test("bad_n_write");
  Loop loop(Scenario{});
  test.Check(StartAndLock(loop, 10, 1500) > 0, "no lock");
  loop.Run(100);
  bool held = true;
  for (int value : {7, 14, 0, 255}) {
    loop.Write(kDivide, value);
    for (int i = 0; i < 50; i++) {
      loop.Cycle();
      held = held && loop.top()->locked && (loop.Read(kState) & 15) == kStateLocked;
    }
    test.Check(loop.Read(kDivide) == 10 && loop.top()->n == 10, "N changed by the value " + std::to_string(value));
    test.Check(loop.Read(kStatus) & 16, "bad_n not set by the value " + std::to_string(value));
  }
  test.Check(held, "lock disturbed by a refused N");
  loop.Write(kDivide, 10);
  loop.Run(5);
  test.Check(!(loop.Read(kStatus) & 16), "bad_n not cleared by a valid N");
  test.Check(loop.top()->locked, "rewriting the same N disturbed the lock");
  return test.Finish();
}

bool TwoPulses() {
  Case test("two_pulses_at_release");
  Scenario scenario;
  scenario.first_pulses = 2;
  Loop loop(scenario);
  loop.Write(kDivide, 10);
  loop.Write(kCtrl, 1);
  loop.RunUntil([&] { return loop.top()->fire; }, 100);
  test.Check(loop.pulses() == 2, "the model did not launch two pulses");
  bool restarted = loop.RunUntil([&] { return loop.top()->fb; }, 20);
  test.Note(Format("back to feedback mode %.0f, pulses now %.0f", restarted, loop.pulses()));
  test.Check(restarted, "no return to feedback mode within 20 cycles");
  test.Check(loop.Read(kStatus) & 8, "pulses_wrong not set");
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 1500);
  test.Check(locked && loop.pulses() == 1, "not locked with one pulse after the restart");
  return test.Finish();
}

bool Registers() {
  Case test("register_reads");
  Loop loop(Scenario{});
  test.Check(loop.Read(kCtrl) == 0, "ctrl not 0 after reset");
  test.Check(loop.Read(kDivide) == 10, "divide not 10 after reset");
  test.Check(loop.Read(kStatus) == 0, "status not 0 after reset");
  test.Check(loop.Read(kState) == 0, "state not 0 after reset");
  test.Check(loop.Read(7) == 0, "address 7 not 0");

  // manual band and trim, N = 11
  int best = 0;
  loop.Write(kDivide, 11);
  for (int code = 0; code < 64; code++) {
    if (std::fabs(loop.BandMhz(code) / 550.0 - 1.0) < std::fabs(loop.BandMhz(best) / 550.0 - 1.0)) best = code;
  }
  loop.Write(kBand, best);
  loop.Write(kTrim, 33);
  loop.Write(kCtrl, 5);
  test.Check(loop.Read(kCtrl) == 5, "ctrl does not read back enable and manual");
  test.Check(loop.Read(kDivide) == 11, "divide does not read back 11");
  test.Check(loop.Read(kTrim) == 33 && loop.top()->trim == 33, "manual trim not read back or not applied");
  loop.Run(3);
  test.Check((loop.Read(kState) & 15) == kStateFeedback, "state does not read feedback mode after enable");

  // The manual band reaches the ring only under the start-up's idle hold.
  loop.RunUntil([&] { return loop.top()->fire; }, 40);
  test.Check(loop.Read(kBand) == best && loop.top()->band == best, "manual band not read back or not applied");
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 1500);
  loop.Run(100);
  test.Check(locked, "not locked in manual mode");
  test.Check(loop.Read(kStatus) == 1, "status does not read locked alone");
  test.Check(loop.Read(kState) == kStateLocked, "state does not read locked");
  test.Check(loop.Read(kCount) == 32, "count does not read 32 in lock");

  // search mode: band and trim read what the search chose
  loop.Write(kCtrl, 1);
  loop.Write(kCtrl, 3);
  loop.Run(30);
  test.Check(loop.Read(kCtrl) == 1, "restart bit does not clear itself");
  test.Check((loop.Read(kState) & 15) == kStateSearch, "state does not read the search");
  test.Check(loop.Read(kBand) == loop.top()->band, "band does not read the searched band");
  locked = loop.RunUntil([&] { return loop.top()->locked; }, 1500);
  test.Check(locked && loop.Read(kTrim) == 39, "trim does not read the searched code");
  int status_before = loop.Read(kStatus);
  loop.Write(kStatus, 0xff);
  test.Check(status_before == 1 && loop.Read(kStatus) == 1, "status flags not cleared by writing ones");
  loop.Write(kCtrl, 0);
  loop.Run(3);
  test.Check(loop.Read(kState) == 0 && !loop.top()->locked && loop.top()->fb, "disable does not stop the loop");
  return test.Finish();
}

// The trim rule alone, fed the gap_short sequence in the case file.
bool TrimDecisions(const std::string& path) {
  Case test("trim_decisions");
  std::ifstream file(path);
  test.Check(file.good(), "cannot read " + path);
  struct Line {
    std::string kind;
    int code;
    std::string gap;
    std::string decision;
  };
  std::vector<Line> search;
  std::vector<Line> track;
  int final_code = -1;
  std::string text;
  while (std::getline(file, text)) {
    if (text.empty() || text[0] == '#') continue;
    std::istringstream words(text);
    Line line{};
    words >> line.kind >> line.code >> line.gap >> line.decision;
    if (line.kind == "search") search.push_back(line);
    if (line.kind == "track") track.push_back(line);
    if (line.kind == "final") final_code = line.code;
  }
  test.Check(search.size() == 6 && final_code >= 0 && !track.empty(), "case file lacks six steps, final or track");
  if (search.size() != 6 || final_code < 0 || track.empty()) return test.Finish();

  Loop loop(Scenario{});
  Vbench_top* top = loop.top();
  top->trim_start = 1;
  loop.Cycle();
  top->trim_start = 0;
  size_t step = 0;
  int tick = 0;
  int decisions = 0;
  for (int i = 0; i < 100 && !top->trim_done; i++) {
    if (step < search.size()) {
      const Line& line = search[step];
      if (tick == 0 && top->trim_code != line.code) {
        test.Check(false, "step " + std::to_string(step + 1) + " tried " + std::to_string(top->trim_code));
      }
      top->trim_gap = line.gap[std::min(tick, 7)] == '1';
    }
    loop.Cycle();
    tick++;
    if (top->trim_decision) {
      decisions++;
      const Line& line = search[step];
      bool keep = top->trim_decision_keep;
      test.Note("step " + std::to_string(step + 1) + ": code " + std::to_string(top->trim_decision_code) +
                (keep ? " kept" : " dropped"));
      test.Check(keep == (line.decision == "keep"), "step " + std::to_string(step + 1) + " decided otherwise");
      step++;
      tick = 0;
    }
  }
  test.Check(decisions == 6 && top->trim_done, "search did not make six decisions");
  test.Check(top->trim_code == final_code, "search ended at " + std::to_string(top->trim_code));

  // tracking windows
  top->trim_track = 1;
  size_t window = 0;
  for (int i = 0; i < 70 * static_cast<int>(track.size()) && window < track.size(); i++) {
    top->trim_gap = track[window].gap == "1";
    int before = top->trim_code;
    loop.Cycle();
    if (top->trim_decision) {
      const Line& line = track[window];
      test.Note("window " + std::to_string(window + 1) + ": code " + std::to_string(before) + " to " +
                std::to_string(top->trim_code));
      test.Check(before == line.code && top->trim_code == std::stoi(line.decision),
                 "window " + std::to_string(window + 1) + " moved otherwise");
      window++;
    }
  }
  test.Check(window == track.size(), "tracking made too few decisions");
  return test.Finish();
}

// Columns of the sequences that the trim and tracking benches record
const std::vector<std::string> kSearchColumns = {"bit", "trial", "gap_short", "kept", "code"};
const std::vector<std::string> kTrackingColumns = {"window", "code", "gap_short", "next"};

// A recorded sequence: its kind, its rows, gap_short by applied code, and why it can't be replayed
struct Recorded {
  std::string name;
  std::string kind;
  std::vector<std::vector<int>> rows;
  std::map<int, int> short_at;
  std::string error;
};

std::vector<std::string> Words(const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

Recorded ReadRecorded(const std::string& path) {
  Recorded recorded;
  recorded.name = path.substr(path.find_last_of('/') + 1);
  recorded.name = recorded.name.substr(0, recorded.name.rfind(".txt"));
  std::ifstream file(path);
  if (!file.good()) {
    recorded.error = "cannot read " + path;
    return recorded;
  }

  // titles, the last naming the columns, then rows of integers
  std::string columns;
  std::string text;
  int number = 0;
  while (std::getline(file, text) && recorded.error.empty()) {
    number++;
    std::string line = " " + std::to_string(number);
    if (Words(text).empty()) continue;
    if (text[0] == '#') {
      if (!recorded.rows.empty()) recorded.error = "a title after the first row, line" + line;
      columns = text.substr(1);
      continue;
    }
    std::vector<int> row;
    for (const std::string& word : Words(text)) {
      size_t used = 0;
      try {
        row.push_back(std::stoi(word, &used));
      } catch (const std::exception&) {
        used = 0;
      }
      if (used != word.size()) recorded.error = "not a row of integers, line" + line;
    }
    recorded.rows.push_back(row);
  }
  if (!recorded.error.empty()) return recorded;
  if (Words(columns) == kSearchColumns) recorded.kind = "search";
  if (Words(columns) == kTrackingColumns) recorded.kind = "tracking";
  if (recorded.kind.empty()) recorded.error = "the last title names no known columns";
  if (recorded.rows.empty()) recorded.error = "no rows";
  if (!recorded.error.empty()) return recorded;

  // each row in range, and one gap_short for each code
  bool search = recorded.kind == "search";
  for (size_t i = 0; i < recorded.rows.size() && recorded.error.empty(); i++) {
    const std::vector<int>& row = recorded.rows[i];
    std::string where = ", row " + std::to_string(i + 1);
    if (row.size() != Words(columns).size()) {
      recorded.error = "wrong number of values" + where;
      break;
    }
    // the code applied is column 1 in both kinds, the code after the decision the last column
    int code = row[1];
    int other = row.back();
    int gap = row[2];
    bool in_range = code >= 0 && code <= 63 && other >= 0 && other <= 63 && (gap == 0 || gap == 1);
    if (search) in_range = in_range && row[0] >= 0 && row[0] <= 5 && (row[3] == 0 || row[3] == 1);
    if (!search) in_range = in_range && row[0] == static_cast<int>(i);
    if (!search && i > 0) in_range = in_range && code == recorded.rows[i - 1][3];
    if (!in_range) recorded.error = "a value out of range or a window out of order" + where;
    auto known = recorded.short_at.find(code);
    if (known != recorded.short_at.end() && known->second != gap) {
      recorded.error = "code " + std::to_string(code) + " shows gap_short both ways";
    }
    recorded.short_at[code] = gap;
  }
  return recorded;
}

// The search at its recorded outcomes: each code that the RTL applies shows the gap_short the run saw there.
void ReplaySearch(Case& test, Loop& loop, const Recorded& recorded) {
  Vbench_top* top = loop.top();
  top->trim_start = 1;
  loop.Cycle();
  top->trim_start = 0;
  size_t step = 0;
  int unknown = -1;
  std::string rtl;
  std::string rule;
  for (int i = 0; i < 100 && !top->trim_done; i++) {
    auto answer = recorded.short_at.find(top->trim_code);
    if (answer == recorded.short_at.end()) {
      unknown = top->trim_code;
      break;
    }
    top->trim_gap = answer->second;
    loop.Cycle();
    if (!top->trim_decision) continue;
    int code = top->trim_decision_code;
    bool keep = top->trim_decision_keep;
    rtl += " " + std::to_string(code) + (keep ? " kept," : " dropped,");
    if (step < recorded.rows.size()) {
      const std::vector<int>& row = recorded.rows[step];
      rule += " " + std::to_string(row[1]) + (row[3] ? " kept," : " dropped,");
      test.Check(code == row[1] && keep == (row[3] == 1),
                 "step " + std::to_string(step + 1) + ": the RTL tried " + std::to_string(code) +
                     (keep ? " and kept it" : " and dropped it") + ", the rule tried " + std::to_string(row[1]) +
                     (row[3] ? " and kept it" : " and dropped it"));
    }
    step++;
  }
  test.Note("the RTL tried" + rtl + " ending at " + std::to_string(top->trim_code));
  test.Note("the rule tried" + rule + " ending at " + std::to_string(recorded.rows.back()[4]));
  test.Check(unknown < 0, "the RTL applied code " + std::to_string(unknown) + ", which the run never tried");
  test.Check(top->trim_done && step == recorded.rows.size(),
             "the RTL made " + std::to_string(step) + " decisions, the rule " + std::to_string(recorded.rows.size()));
  test.Check(top->trim_code == recorded.rows.back()[4],
             "the RTL ended at code " + std::to_string(top->trim_code) + ", the rule at " +
                 std::to_string(recorded.rows.back()[4]));
}

// Tracking from the recorded start code, each window's gap_short taken from the code that the RTL applies.
void ReplayTracking(Case& test, Loop& loop, const Recorded& recorded) {
  Vbench_top* top = loop.top();
  const std::vector<std::vector<int>>& rows = recorded.rows;
  int start = rows.front()[1];
  int last = rows.back()[3];

  // A search with gap_short high above the start code brings the RTL there.
  top->trim_start = 1;
  loop.Cycle();
  top->trim_start = 0;
  for (int i = 0; i < 100 && !top->trim_done; i++) {
    top->trim_gap = top->trim_code > start;
    loop.Cycle();
  }
  test.Check(top->trim_done && top->trim_code == start, "the search did not bring the RTL to the start code");
  if (top->trim_code != start) return;

  // windows side by side with the rule's, then on alone after a difference
  top->trim_track = 1;
  size_t window = 0;
  long differs = -1;
  long reached = -1;
  const size_t limit = 4 * rows.size() + 4;
  std::string rtl = std::to_string(start);
  std::string rule = std::to_string(start);
  for (const std::vector<int>& row : rows) rule += " " + std::to_string(row[3]);
  for (size_t i = 0; i < 64 * (limit + 1) && window < limit; i++) {
    int code = top->trim_code;
    auto answer = recorded.short_at.find(code);
    if (answer == recorded.short_at.end()) {
      if (differs < 0) test.Check(false, "the RTL applied code " + std::to_string(code) + ", which the run never tried");
      test.Note("the RTL applied code " + std::to_string(code) + ", which the run never tried");
      break;
    }
    top->trim_gap = answer->second;
    loop.Cycle();
    if (!top->trim_decision) continue;
    int next = top->trim_code;
    if (differs < 0) {
      const std::vector<int>& row = rows[window];
      rtl += " " + std::to_string(next);
      if (code != row[1] || next != row[3]) {
        differs = window;
        test.Check(false, "window " + std::to_string(window + 1) + ": the RTL moved from " + std::to_string(code) +
                              " to " + std::to_string(next) + ", the rule from " + std::to_string(row[1]) + " to " +
                              std::to_string(row[3]));
      }
    }
    window++;
    if (differs < 0 && window == rows.size()) break;
    if (differs >= 0 && reached < 0 && next == last) reached = window;
  }
  test.Note("codes window by window, the RTL " + rtl + (differs >= 0 ? " ..." : ""));
  test.Note("codes window by window, the rule " + rule);
  test.Check(differs >= 0 || window == rows.size(), "the RTL made fewer tracking decisions than the rule");
  if (differs >= 0) {
    test.Note("the rule ended at code " + std::to_string(last) + " after " + std::to_string(rows.size()) +
              " windows, and the RTL first reached it after " +
              (reached < 0 ? "more than " + std::to_string(window) : std::to_string(reached)));
  }
}

// A sequence recorded from a transistor run, replayed through the RTL's trim rule
bool Replay(const Recorded& recorded) {
  Case test("replay_" + recorded.name);
  test.Check(recorded.error.empty(), recorded.error);
  if (!recorded.error.empty()) return test.Finish();
  Loop loop(Scenario{});
  if (recorded.kind == "search") ReplaySearch(test, loop, recorded);
  if (recorded.kind == "tracking") ReplayTracking(test, loop, recorded);
  return test.Finish();
}

// Band changes of one run, each named by the state that asked for it
struct BandWatch {
  std::set<int> origins;
  int changes = 0;
  int unguarded = 0;
  int most_pulses = 0;
  int asked = -1;
};

// Run until a condition holds, checking that every band change falls inside an idle hold with fire low.
bool RunWatched(Loop& loop, BandWatch& watch, const std::function<bool()>& done, long limit) {
  for (long i = 0; i < limit; i++) {
    if (done()) return true;
    int state = loop.Read(kState) & 15;
    if (state != kStateHold && state != kStateArm && state != kStateFire) watch.asked = state;
    int band = loop.top()->band;
    bool held_before = !loop.top()->idle_b;
    loop.Cycle();
    if (loop.top()->band != band) {
      watch.changes++;
      watch.origins.insert(watch.asked);
      if (!held_before || loop.top()->idle_b || loop.top()->fire) watch.unguarded++;
    }
    watch.most_pulses = std::max(watch.most_pulses, loop.pulses());
  }
  return done();
}

// G6: band changes only under the idle hold, with fire low, then the ring fires again.
bool BandChangeUnderHold() {
  Case test("g6_band_change_under_idle_hold");
  BandWatch watch;
  int stale = 0;
  int fires = 0;

  // search steps, the neighbouring code and the return to the last trial, from a cold start at N = 10
  {
    Loop loop(Scenario{});
    loop.Write(kDivide, 10);
    loop.Write(kCtrl, 1);
    bool locked = RunWatched(loop, watch, [&] { return loop.top()->locked; }, 2000);
    test.Note(Format("cold start: %.0f band changes, locked %.0f, launches %.0f", watch.changes, locked,
                     loop.fires()));
    test.Check(locked && loop.pulses() == 1, "cold start not locked with one pulse");
    stale += loop.stale_launches();
    fires += loop.fires();
  }

  // A count 11% high ends the search on band 4, 10% slow, and the helper moves to band 3.
  {
    Scenario scenario;
    scenario.corner = 400.0 * (1.0 + kBankSlope * 1.1) / kFastestMhz;
    scenario.count_error = 0.11;
    Loop loop(scenario);
    loop.Write(kDivide, 8);
    loop.Write(kCtrl, 1);
    int before = watch.changes;
    bool locked = RunWatched(loop, watch, [&] { return loop.top()->locked; }, 4000);
    test.Note(Format("search misled by 11%%: %.0f band changes, locked %.0f at band %.0f", watch.changes - before,
                     locked, loop.top()->band));
    test.Check(locked && loop.pulses() == 1, "not locked with one pulse after the helper's moves");
    stale += loop.stale_launches();
    fires += loop.fires();
  }

  // manual band writes while locked
  {
    Loop loop(Scenario{});
    loop.Write(kDivide, 11);
    int best = 0;
    for (int code = 0; code < 64; code++) {
      if (std::fabs(loop.BandMhz(code) / 550.0 - 1.0) < std::fabs(loop.BandMhz(best) / 550.0 - 1.0)) best = code;
    }
    loop.Write(kBand, best);
    loop.Write(kCtrl, 5);
    bool locked = RunWatched(loop, watch, [&] { return loop.top()->locked; }, 1500);
    test.Check(locked, "not locked in manual mode");
    loop.Run(100);
    int before = watch.changes;
    loop.Write(kBand, best + 1);
    bool dropped = RunWatched(loop, watch, [&] { return !loop.top()->locked; }, 10);
    test.Check(dropped, "lock not cleared by the manual band write");
    bool again = RunWatched(loop, watch, [&] { return loop.top()->locked; }, 1500);
    test.Note(Format("manual write to band %.0f while locked: %.0f band changes, locked again %.0f", best + 1,
                     watch.changes - before, again));
    test.Check(again && loop.top()->band == best + 1 && loop.pulses() == 1,
               "not locked with one pulse at the written band");
    stale += loop.stale_launches();
    fires += loop.fires();
  }

  test.Note(Format("%.0f band changes, %.0f outside an idle hold or with fire high, %.0f launches", watch.changes,
                   watch.unguarded, fires));
  test.Note(Format("most pulses in the ring %.0f, pulses launched by a stale bank unit %.0f", watch.most_pulses,
                   stale));
  std::string origins;
  for (int origin : watch.origins) origins += " " + std::to_string(origin);
  test.Note("states that asked for a band change:" + origins);
  test.Check(watch.unguarded == 0, "a band change outside the idle hold or with fire high");
  test.Check(stale == 0 && watch.most_pulses <= 1, "a band change launched a second pulse");
  test.Check(fires >= watch.changes, "fewer launches than band changes");
  test.Check(watch.origins.count(kStateRelease) && watch.origins.count(kStateSearch) &&
                 watch.origins.count(kStateNeighbour) && watch.origins.count(kStateHelper) &&
                 watch.origins.count(kStateLocked),
             "the run lacked a band change from start-up, search, neighbour, helper or a manual write");
  return test.Finish();
}

// Helper windows from its enable to the handover, and the counts of the windows at the first band it runs on.
struct HelperWatch {
  long enabled = -1;
  long handover = -1;
  long left = -1;
  int first_band = -1;
  std::vector<int> counts;
};

// Run until a condition holds, recording the helper's first acquisition.
bool RunHelperWatched(Loop& loop, HelperWatch& watch, const std::function<bool()>& done, long limit) {
  for (long i = 0; i < limit; i++) {
    if (done()) return true;
    int state = loop.Read(kState) & 15;
    if (state == kStateHelper && watch.enabled < 0) {
      watch.enabled = loop.cycles();
      watch.first_band = loop.top()->band;
    }
    bool first_span = watch.enabled >= 0 && watch.left < 0 && watch.handover < 0;
    if (first_span && state != kStateHelper) {
      if (loop.top()->dz_en || state == kStateDeclare) {
        watch.handover = loop.cycles();
      } else {
        watch.left = loop.cycles();
      }
    }
    loop.Cycle();

    // the count register takes each window's count as the window ends
    if (first_span && (loop.Read(kState) & 15) != kStatePreset && (loop.cycles() - watch.enabled) % 32 == 0) {
      watch.counts.push_back(loop.Read(kCount));
    }
  }
  return done();
}

std::string Counts(const std::vector<int>& counts) {
  std::string text;
  for (int count : counts) text += " " + std::to_string(count);
  return text;
}

// Helper state, no_band or lock at a band just beyond the fine-tune reach, where the helper's windows alternate
// between 32 and a count one off.
bool BeyondReach() {
  Case test("helper_beyond_reach_alternating");
  struct Side {
    const char* name;
    int n;
    int band;
    double offset;
    double count_error;
    int moved_to;
  };

  // Band 25 ends 9.1% slow at N = 10 and band 5 10.5% fast at N = 8, each after a search misled by 10%. The
  // fast side's last window is exact, so the move must keep the side of the misses before it.
  const Side sides[] = {{"slow", 10, 25, -0.091, 0.10, 24}, {"fast", 8, 5, 0.105, -0.10, 6}};
  for (const Side& side : sides) {
    Scenario scenario;
    scenario.corner = kRefMhz * side.n * (1.0 + side.offset) * (1.0 + kBankSlope * side.band) / kFastestMhz;
    scenario.count_error = side.count_error;
    Loop loop(scenario);
    loop.Write(kDivide, side.n);
    loop.Write(kCtrl, 1);
    long start = loop.cycles();
    HelperWatch watch;
    bool locked = RunHelperWatched(loop, watch, [&] { return loop.top()->locked || loop.top()->no_band; }, 4000);
    long lock_time = loop.cycles() - start;
    int alternations = 0;
    for (size_t i = 1; i < watch.counts.size(); i++) {
      if ((watch.counts[i] == 32) != (watch.counts[i - 1] == 32)) alternations++;
    }
    test.Note(std::string(side.name) + Format(" side: band %.0f at %.2f%% from the target at v_preset, windows:",
                                              watch.first_band, BandOffset(loop, watch.first_band) * 100) +
              Counts(watch.counts));
    test.Note(Format("  left the band after %.0f windows (-1 for never), locked %.0f at band %.0f",
                     watch.left < 0 ? -1.0 : (watch.left - watch.enabled) / 32.0, locked && loop.top()->locked,
                     loop.top()->band) +
              Format(" after %.0f cycles, no_band %.0f", lock_time, loop.top()->no_band));
    std::string side_name = std::string(side.name) + " side: ";
    test.Check(watch.first_band == side.band, side_name + "search did not end on the band beyond the reach");
    test.Check(alternations >= 2, side_name + "the helper's windows did not alternate between 32 and a miss");
    test.Check(watch.left >= 0 && watch.left - watch.enabled <= 8 * 32,
               side_name + "the helper did not leave the band within 8 windows");
    test.Check(locked && loop.top()->locked && loop.top()->band == side.moved_to && loop.pulses() == 1,
               side_name + "not locked with one pulse at the band one code towards the target");
    test.Check(!loop.top()->no_band, side_name + "no_band raised for a reachable neighbouring band");
  }
  return test.Finish();
}

// The helper's pull-in from the largest error that a search leaves, 5.2% either way, at a manual band.
bool HelperPullIn() {
  Case test("helper_pull_in_from_search_error");
  for (double offset : {0.052, -0.052}) {
    Scenario scenario;
    scenario.corner = 500.0 * (1.0 + offset) * (1.0 + kBankSlope * 20) / kFastestMhz;
    Loop loop(scenario);
    loop.Write(kDivide, 10);
    loop.Write(kBand, 20);
    loop.Write(kCtrl, 5);
    HelperWatch watch;
    bool locked = RunHelperWatched(loop, watch, [&] { return loop.top()->locked || loop.top()->no_band; }, 2000);
    double windows = watch.handover < 0 ? -1.0 : (watch.handover - watch.enabled) / 32.0;
    test.Note(Format("band %.2f%% from the target: handover after %.0f helper windows (-1 for never), windows:",
                     offset * 100, windows) +
              Counts(watch.counts));
    test.Check(locked && loop.top()->locked, Format("not locked from %.1f%%", offset * 100));
    test.Check(windows > 0 && windows <= 6, Format("no handover within 6 windows from %.1f%%", offset * 100));
  }
  return test.Finish();
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  std::string cases = argc > 1 ? argv[1] : "tests/cases/trim_gap_sequence.txt";
  int failures = 0;
  auto count = [&](bool passed) { failures += passed ? 0 : 1; };

  for (int n = 8; n <= 13; n++) count(ColdStart(n));

  // bank ends: 400 MHz at the fastest band, 650 MHz at the slowest
  double slowest = (1.0 + kBankSlope * 63) / kFastestMhz;
  count(BankEnd("band_reachable_fast_end", 400.0 * 0.96 / kFastestMhz, 8, true, 0));
  count(BankEnd("band_unreachable_fast_end", 400.0 * 0.90 / kFastestMhz, 8, false, 0));
  count(BankEnd("band_reachable_slow_end", 650.0 * 1.04 * slowest, 13, true, 63));
  count(BankEnd("band_unreachable_slow_end", 650.0 * 1.10 * slowest, 13, false, 63));

  // R4: count error both ways, targets near both ends of the bank
  double near_fast = 400.0 * (1.0 + kBankSlope * 1.5) / kFastestMhz;
  double near_slow = 650.0 * (1.0 + kBankSlope * 61.5) / kFastestMhz;
  count(CountError("r4_fast_end_counts_high", near_fast, 8, 0.031));
  count(CountError("r4_fast_end_counts_low", near_fast, 8, -0.031));
  count(CountError("r4_slow_end_counts_high", near_slow, 13, 0.031));
  count(CountError("r4_slow_end_counts_low", near_slow, 13, -0.031));

  count(WholeStep());
  count(DeadZoneBalance());
  count(TrimTracking());
  count(FalseLocks());
  count(PhaseHit());
  count(NewDivide());
  count(BadDivide());
  count(TwoPulses());
  count(Registers());
  count(BandChangeUnderHold());
  count(TrimDecisions(cases));

  // sequences recorded from transistor runs, each file a case
  int searches = 0;
  int trackings = 0;
  for (int i = 2; i < argc; i++) {
    Recorded recorded = ReadRecorded(argv[i]);
    searches += recorded.kind == "search";
    trackings += recorded.kind == "tracking";
    count(Replay(recorded));
  }
  if (searches == 0 || trackings == 0) {
    Case test("replay_recorded_sequences");
    test.Check(false, "no recorded search or no recorded tracking sequence given");
    count(test.Finish());
  }
  count(BeyondReach());
  count(HelperPullIn());

  std::printf("failures = %d\n", failures);
  return 0;
}
