// Logic bench cases: the fresh review of the controller repair (k7)

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "bench.h"

namespace {

// The watchdog's limit: divided cycles without a change of the carried reference count
constexpr int kWatchdogLimit = 16;

int StateOf(Loop& loop) { return loop.Read(kState) & 15; }
double RingError(const Loop& loop) { return loop.RingMhz() / loop.TargetMhz() - 1.0; }

// The band whose v_preset frequency lies nearest a target
int NearestCode(const Loop& loop, double mhz) {
  int best = 0;
  for (int code = 0; code < 64; code++) {
    if (std::fabs(loop.BandMhz(code) / mhz - 1.0) < std::fabs(loop.BandMhz(best) / mhz - 1.0)) best = code;
  }
  return best;
}

// The corner that puts a band at an offset from N times the reference
double CornerFor(int n, int band, double offset) {
  return kRefMhz * n * (1.0 + offset) * (1.0 + kBankSlope * band) / kFastestMhz;
}

// A simple pseudo-random stream from a fixed seed, uniform in [0, 1)
struct Random {
  unsigned state;
  double Next() {
    state = state * 1103515245u + 12345u;
    return ((state >> 8) & 0xffffff) / 16777216.0;
  }
};

}  // namespace

// R20-1: lock held 200 us with div_clk 3 ns before, at (within 0.1 ns) and 3 ns after the rising reference edge;
// the search with div_clk held at sub-multiples of the reference, restarted whenever it parks.
bool WatchdogLockedHold() {
  Case test("k7_watchdog_locked_hold");
  struct Place {
    const char* name;
    double lead;
    double jitter_ps;
  };
  const Place places[] = {{"3 ns before", -0.15, 0.0}, {"at the edge, 0.1 ns either way", 0.0, 100.0},
                          {"3 ns after", 0.15, 0.0}};
  for (int n : {8, 10, 13}) {
    for (const Place& place : places) {
      Scenario scenario;
      scenario.divided_lead = place.lead;
      scenario.divided_jitter_ps = place.jitter_ps;
      Loop loop(scenario);
      std::string name = Format("N = %.0f, div_clk ", n) + place.name;
      bool locked = StartAndLock(loop, n, 3000) > 0;
      loop.Write(kStatus, 0xff);
      long lost_cycles = 0;
      long ref_lost_cycles = 0;
      for (int i = 0; i < 10000; i++) {
        loop.Cycle();
        lost_cycles += !loop.top()->locked;
        ref_lost_cycles += (loop.Read(kStatus) & 32) != 0;
      }
      test.Note(name + Format(": locked %.0f, then %.0f of 10000 cycles unlocked, %.0f with ref_lost", locked,
                              lost_cycles, ref_lost_cycles));
      test.Check(locked && lost_cycles == 0, name + ": lock not held for 200 us");
      test.Check(ref_lost_cycles == 0, name + ": ref_lost raised with the reference present");
    }
  }

  // search and helper at N = 10 with div_clk held at 50, 25, 16.7 and 12.5 MHz, each 0.5% either way
  for (double rate : {50.0, 25.0, 50.0 / 3, 12.5}) {
    for (double error : {-0.005, 0.0, 0.005}) {
      Scenario scenario;
      scenario.divided_mhz = rate * (1.0 + error);
      Loop loop(scenario);
      loop.Write(kDivide, 10);
      loop.Write(kCtrl, 1);
      long running = 0;
      long events = 0;
      bool before = false;
      for (int i = 0; i < 6000; i++) {
        // a park after no_band is started again at once
        if (loop.top()->no_band) loop.Write(kCtrl, 3);
        loop.Cycle();
        running += loop.top()->fll_en;
        bool lost = (loop.Read(kStatus) & 32) != 0;
        events += lost && !before;
        before = lost;
        if (lost) loop.Write(kStatus, 32);
      }
      test.Note(Format("div_clk held at %.3f MHz: %.0f cycles with the divider running, ref_lost raised %.0f times",
                       scenario.divided_mhz, running, events));
      test.Check(running >= 2000, Format("div_clk at %.3f MHz: the divider ran under 2000 cycles", scenario.divided_mhz));
      test.Check(events == 0, Format("div_clk at %.3f MHz: ref_lost raised with the reference present",
                                     scenario.divided_mhz));
    }
  }
  return test.Finish();
}

// R20-2: the reference stops in lock for 0.1, 0.3, 1, 5 and 50 us at N = 8 and 13.
bool WatchdogReferenceStop() {
  Case test("k7_watchdog_ref_stop");
  for (int n : {8, 13}) {
    for (int stop_cycles : {5, 15, 50, 250, 2500}) {
      Loop loop(Scenario{});
      std::string name = Format("N = %.0f, stop %.1f us", n, stop_cycles * 0.02);
      test.Check(StartAndLock(loop, n, 3000) > 0, name + ": no lock before the stop");
      loop.Run(300);
      loop.Write(kStatus, 0xff);
      long edges = loop.divided_edges();
      long fall = -1;
      bool parked = false;
      loop.reference_stopped = true;
      for (int i = 0; i < stop_cycles; i++) {
        loop.Cycle();
        if (fall < 0 && !loop.top()->locked) {
          fall = loop.divided_edges() - edges;
          parked = !loop.top()->dz_en && !loop.top()->sspd_en && loop.top()->preset;
        }
      }
      long stopped_edges = loop.divided_edges() - edges;
      loop.reference_stopped = false;
      long back = loop.cycles();
      bool searched = false;
      bool locked = loop.RunUntil([&] {
        searched = searched || StateOf(loop) == kStateSearch;
        return loop.top()->locked && loop.cycles() > back + 2;
      }, 3000);
      long lock_time = loop.cycles() - back;
      loop.Run(300);
      test.Note(name + Format(": %.0f divided edges in the stop; locked fell after %.0f (-1 for never), ", stopped_edges,
                              fall) +
                Format("search after the return %.0f, locked again %.2f us after it", searched,
                       locked ? lock_time * 0.02 : -1));
      if (stopped_edges >= kWatchdogLimit + 2) {
        test.Check(fall >= 0 && fall <= kWatchdogLimit + 2,
                   name + ": locked not cleared within the limit and 2 divided cycles");
        test.Check(fall < 0 || parked, name + ": dead zone, sampler or preset not with locked");
        test.Check(searched, name + ": no band search after the return");
      }
      test.Check(locked && lock_time <= 1000 && loop.top()->locked && std::fabs(RingError(loop)) < 100e-6,
                 name + ": not locked within 20 us of the return");
    }
  }
  return test.Finish();
}

// R20-3: one missing reference edge (or one extra) during the first acquisition. The helper runs at 4% of the
// model's gain, so that it needs about five windows from 5% (about 150 cycles, the plan's acquisition at the lowest
// gain). The disturbance comes at every eighth cycle of the first 400 after the preset.
bool NoBandTransient() {
  Case test("k7_noband_transient");
  struct Side {
    const char* name;
    int n;
    int band;
    double offset;
    double count_error;
    double hit;
  };
  // A search misled by 6% ends on band 20, 6% slow at N = 10, with band 21 beyond the reach; band 0 is 5% slow at
  // N = 13 with band 1 beyond the reach, an edge missing; band 63 is 5% fast at N = 8, an extra edge.
  const Side sides[] = {{"band 20 at N = 10", 10, 20, -0.06, 0.06, 1.0},
                        {"band 0 at N = 13", 13, 0, -0.05, 0.0, 1.0},
                        {"band 63 at N = 8", 8, 63, 0.05, 0.0, -0.5}};
  for (const Side& side : sides) {
    int runs = 0;
    int no_bands = 0;
    int late = 0;
    long slowest = 0;
    for (int at = 0; at <= 400; at += 8) {
      Scenario scenario;
      scenario.corner = CornerFor(side.n, side.band, side.offset);
      scenario.count_error = side.count_error;
      scenario.helper_gain = 0.04;
      Loop loop(scenario);
      loop.Write(kDivide, side.n);
      loop.Write(kCtrl, 1);
      bool helper = loop.RunUntil([&] { return !loop.top()->preset; }, 3000);
      int first_band = loop.top()->band;
      loop.Run(at);
      loop.phase_hit = side.hit;
      long hit = loop.cycles();
      // 20 us and the disturbance's cycle; the lock that counts is the last rise of locked in that time
      bool no_band = false;
      long rise = loop.top()->locked ? hit : -1;
      bool before = loop.top()->locked;
      for (int i = 0; i < 1001; i++) {
        loop.Cycle();
        no_band = no_band || loop.top()->no_band;
        if (loop.top()->locked && !before) rise = loop.cycles();
        before = loop.top()->locked;
      }
      runs++;
      no_bands += no_band;
      bool good = loop.top()->locked && rise >= 0 && std::fabs(RingError(loop)) < 100e-6;
      late += !good;
      slowest = std::max(slowest, good ? rise - hit : 1001L);
      test.Check(helper && first_band == side.band, std::string(side.name) + ": search did not end on the case's band");
    }
    test.Note(std::string(side.name) + Format(": %.0f disturbances, no_band after %.0f, lock later than 20 us after %.0f",
                                              runs, no_bands, late) +
              Format("; slowest lock %.2f us after the disturbance (20.02 for none)", slowest * 0.02));
    test.Check(no_bands == 0, std::string(side.name) + ": no_band raised by one disturbance");
    test.Check(late == 0, std::string(side.name) + ": not locked within 20 us of a disturbance");
  }
  return test.Finish();
}

// R20-4: tracking with a noisy detector at the boundary code and temperature ramps -40 to 85 to -40 C.
//
// Gap model (ps), u = (T + 40) / 125: shortest gap 15 + 4 (20 - code) + 16 u, largest 30 more, threshold
// 12 + u, raised 6 ps higher with gap_raise (one step and a margin of 2 ps). A gap within 2 ps under the threshold
// in use, the margin, calls short with probability p per 64-cycle window, one further down always.
// Without the raised threshold (the product) the largest gap passes 50 ps as it warms: a listed miss there.
bool TrackNoisyShort() {
  Case test("k7_track_noisy_short");
  for (double p : {1.0, 0.5, 0.05}) {
    Loop loop(Scenario{});
    Random random{12345};
    double u = 0.0;
    double per_cycle = 1.0 - std::pow(1.0 - p, 1.0 / 62);
    auto shortest = [&](int code) { return 15.0 + 4.0 * (20 - code) + 16.0 * u; };
    auto threshold = [&] { return 12.0 + u; };
    // the raised threshold lies one step (4 ps) and a margin of 2 ps higher
    loop.gap_short_at = [&](int code, bool raised) {
      double gap = shortest(code);
      double level = threshold() + (raised ? 6.0 : 0.0);
      if (gap >= level) return false;
      if (gap < level - 2.0) return true;
      return random.Next() < per_cycle;
    };
    bool locked = StartAndLock(loop, 10, 1500) > 0;
    int searched = loop.top()->trim;
    // hold cold, ramp to 85 C in 40000 cycles, hold, back to -40 C, hold
    const long kRamp = 40000;
    long below_threshold = 0;
    long climbs_short = 0;
    long under_10 = 0;
    long over_50 = 0;
    long cycles = 0;
    double low = 1e9;
    double high = -1e9;
    bool held = true;
    int previous = loop.top()->trim;
    for (long i = 0; i < 10000 + kRamp + 10000 + kRamp + 10000; i++) {
      if (i < 10000) {
        u = 0.0;
      } else if (i < 10000 + kRamp) {
        u = (i - 10000) / static_cast<double>(kRamp);
      } else if (i < 20000 + kRamp) {
        u = 1.0;
      } else if (i < 20000 + 2 * kRamp) {
        u = 1.0 - (i - 20000 - kRamp) / static_cast<double>(kRamp);
      } else {
        u = 0.0;
      }
      loop.Cycle();
      int code = loop.top()->trim;
      double gap = shortest(code);
      cycles++;
      below_threshold += gap < threshold();
      under_10 += gap < 10.0;
      over_50 += gap + 30.0 > 50.0;
      low = std::min(low, gap);
      high = std::max(high, gap + 30.0);
      // a move up onto a code whose gap lies under the threshold, held for longer than a search step
      if (code > previous && gap < threshold()) {
        int stay = 0;
        while (stay < 64 && loop.top()->trim == code) {
          loop.Cycle();
          stay++;
          cycles++;
          i++;
          below_threshold++;
        }
        if (stay >= 64) climbs_short++;
      }
      held = held && loop.top()->locked;
      previous = loop.top()->trim;
    }
    test.Note(Format("p = %.2f: searched code %.0f, trim %.0f at the end", p, searched, loop.top()->trim) +
              Format("; shortest gap down to %.1f ps, largest up to %.1f ps", low, high));
    test.Note(Format("  cycles at a gap under the threshold %.0f of %.0f, under 10 ps %.0f", below_threshold, cycles,
                     under_10) +
              Format(", largest over 50 ps %.0f; whole windows after a move up onto a short code %.0f", over_50,
                     climbs_short));
    std::string name = Format("p = %.2f: ", p);
    test.Check(locked && held, name + "lock not held");
    test.Check(climbs_short == 0, name + "tracking spent a window after moving up onto a code under the threshold");
    // only the raised threshold lets tracking follow the gap as it opens
    test.CheckRaised(over_50 == 0, name + Format("largest gap over 50 ps: up to %.1f ps, over 50 ps %.0f of %.0f cycles",
                                                 high, over_50, cycles));
    if (p == 1.0) {
      test.Check(under_10 == 0, name + "shortest gap under 10 ps");
      test.Check(below_threshold <= cycles / 50, name + "more than 2% of the cycles at a gap under the threshold");
    }
  }
  return test.Finish();
}

// R20-5: manual mode left while locked with the manual trim at 0 and at 63; the gap (model of
// k7_track_noisy_short at 27 C, detector without noise) must be within 10 to 50 ps within 2 us.
bool ManualExitTrim() {
  Case test("k7_manual_exit_trim");
  for (int manual_trim : {0, 63}) {
    Loop loop(Scenario{});
    const double u = 67.0 / 125;
    auto shortest = [&](int code) { return 15.0 + 4.0 * (20 - code) + 16.0 * u; };
    loop.gap_short_at = [&](int code, bool raised) { return shortest(code) < 12.0 + u + (raised ? 6.0 : 0.0); };
    loop.Write(kDivide, 11);
    loop.Write(kBand, NearestCode(loop, 550.0));
    loop.Write(kTrim, manual_trim);
    loop.Write(kCtrl, 5);
    bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 1500);
    loop.Run(300);
    loop.Write(kCtrl, 1);
    long inside = -1;
    bool held = true;
    for (int i = 0; i < 1000; i++) {
      double gap = shortest(loop.top()->trim);
      if (inside < 0 && gap >= 10.0 && gap + 30.0 <= 50.0) inside = i;
      if (inside >= 0 && !(gap >= 10.0 && gap + 30.0 <= 50.0)) inside = -1;
      loop.Cycle();
      held = held && loop.top()->locked;
    }
    std::string name = Format("manual trim %.0f", manual_trim);
    test.Note(name + Format(": gap within 10 to 50 ps from %.2f us after manual mode ended (-1 for never), trim %.0f",
                            inside < 0 ? -1 : inside * 0.02, loop.top()->trim) +
              Format(", lock held %.0f", held));
    test.Check(locked, name + ": no lock in manual mode");
    test.Check(inside >= 0 && inside <= 100, name + ": gap not within 10 to 50 ps within 2 us");
    test.Check(held, name + ": lock lost");
  }
  return test.Finish();
}

// R20-6: a new N out of the manual band's reach, and manual mode entered in the middle of a search.
bool ManualNewDivide() {
  Case test("k7_manual_new_n");
  Loop loop(Scenario{});
  int band = NearestCode(loop, 500.0);
  loop.Write(kDivide, 10);
  loop.Write(kBand, band);
  loop.Write(kCtrl, 5);
  test.Check(loop.RunUntil([&] { return loop.top()->locked; }, 1500), "no lock in manual mode at N = 10");
  loop.Run(200);
  loop.Write(kDivide, 13);
  bool searched = false;
  bool parked = false;
  bool no_band = false;
  bool other_band = false;
  for (int i = 0; i < 5000; i++) {
    loop.Cycle();
    searched = searched || StateOf(loop) == kStateSearch;
    parked = parked || loop.top()->fb;
    no_band = no_band || loop.top()->no_band;
    other_band = other_band || loop.top()->band != band;
  }
  test.Note(Format("N = 13 at manual band %.0f (out of reach): search %.0f, feedback mode %.0f", band, searched,
                   parked) +
            Format(", no_band %.0f, other band %.0f, state %.0f", no_band, other_band, StateOf(loop)));
  test.Check(!searched && !other_band, "the band search overrode the manual band");
  test.Check(!no_band && !parked, "no_band or the park in manual mode");
  int right = NearestCode(loop, 650.0);
  loop.Write(kBand, right);
  long write = loop.cycles();
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 2000);
  test.Note(Format("band %.0f written: locked %.2f us later", right, locked ? (loop.cycles() - write) * 0.02 : -1));
  test.Check(locked && loop.cycles() - write <= 1000, "not locked within 20 us of the right band's write");
  return test.Finish();
}

bool ManualEnterMidSearch() {
  Case test("k7_manual_enter_mid_search");
  for (bool reachable : {true, false}) {
    Loop loop(Scenario{});
    int band = reachable ? NearestCode(loop, 500.0) : NearestCode(loop, 500.0 * 1.2);
    loop.Write(kBand, band);
    loop.Write(kDivide, 10);
    loop.Write(kCtrl, 1);
    // the third search step
    int steps = 0;
    int before = -1;
    loop.RunUntil([&] {
      int state = StateOf(loop);
      if (state == kStateSearch && before != kStateSearch) steps++;
      before = state;
      return steps == 3;
    }, 2000);
    loop.Run(8);
    loop.Write(kCtrl, 5);
    long write = loop.cycles();
    bool no_band = false;
    bool parked = false;
    bool searched_after = false;
    long locked_at = -1;
    for (int i = 0; i < 5000; i++) {
      loop.Cycle();
      no_band = no_band || loop.top()->no_band;
      parked = parked || loop.top()->fb;
      if (i > 10) searched_after = searched_after || StateOf(loop) == kStateSearch;
      if (locked_at < 0 && loop.top()->locked) locked_at = loop.cycles() - write;
    }
    std::string name = reachable ? "band in reach" : "band 20% slow";
    test.Note(name + Format(": band %.0f after the write (manual %.0f), search after it %.0f", loop.top()->band, band,
                            searched_after) +
              Format(", no_band %.0f, feedback mode %.0f", no_band, parked) +
              Format(", locked %.2f us after the write", locked_at < 0 ? -1 : locked_at * 0.02));
    test.Check(loop.top()->band == band && !searched_after, name + ": the search went on in manual mode");
    test.Check(!no_band && !parked, name + ": no_band or the park in manual mode");
    if (reachable) test.Check(locked_at >= 0 && locked_at <= 1000, name + ": not locked within 20 us");
  }

  // manual mode set in the park after no_band (slowest band at 440 MHz, N = 8), manual band 63 out of reach
  {
    Scenario scenario;
    scenario.corner = 440.0 * (1.0 + kBankSlope * 63) / kFastestMhz;
    Loop loop(scenario);
    loop.Write(kDivide, 8);
    loop.Write(kCtrl, 1);
    bool parked = loop.RunUntil([&] { return loop.top()->no_band; }, 8000);
    loop.Run(500);
    loop.Write(kBand, 63);
    loop.Write(kCtrl, 5);
    bool left = loop.RunUntil([&] { return !loop.top()->fb && !loop.top()->no_band; }, 50);
    bool again = false;
    for (int i = 0; i < 5000; i++) {
      loop.Cycle();
      again = again || loop.top()->no_band || loop.top()->fb;
    }
    test.Note(Format("manual mode set in the park: parked %.0f, park ended and no_band cleared within 50 cycles %.0f", parked,
                     left) +
              Format(", no_band or feedback mode again in 5000 cycles %.0f, band %.0f", again, loop.top()->band));
    test.Check(parked && left && !again && loop.top()->band == 63, "manual mode did not end the park and no_band");
  }
  return test.Finish();
}

// R20-7: a new N written while parked after no_band.
bool NewDivideParked() {
  Case test("k7_new_n_parked");
  Scenario scenario;
  scenario.corner = 440.0 * (1.0 + kBankSlope * 63) / kFastestMhz;
  Loop loop(scenario);
  loop.Write(kDivide, 8);
  loop.Write(kCtrl, 1);
  bool parked = loop.RunUntil([&] { return loop.top()->no_band; }, 8000);
  loop.Run(1000);
  test.Check(parked && StateOf(loop) == kStateNoBand, "not parked at N = 8");
  loop.Write(kDivide, 13);
  long write = loop.cycles();
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 3000);
  long lock_time = loop.cycles() - write;
  bool left = false;
  for (int i = 0; i < 20000; i++) {
    loop.Cycle();
    left = left || !loop.top()->locked || StateOf(loop) != kStateLocked;
  }
  test.Note(Format("N = 13 written in the park: locked %.2f us later, no_band %.0f, left lock in 400 us after %.0f",
                   locked ? lock_time * 0.02 : -1, loop.top()->no_band, left));
  test.Check(locked && lock_time <= 1000, "not locked within 20 us of the write");
  test.Check(!left && !loop.top()->no_band, "a later retry or no_band after the lock");
  return test.Finish();
}

// R20-8: the present N written again, and refused values, while locked.
bool DivideWriteSameOrBad() {
  Case test("k7_divide_write_same_or_bad");
  Loop loop(Scenario{});
  test.Check(StartAndLock(loop, 10, 1500) > 0, "no lock");
  loop.Run(200);
  bool held = true;
  for (int value : {10, 14, 10, 7, 0, 255, 10}) {
    loop.Write(kDivide, value);
    for (int i = 0; i < 1000; i++) {
      loop.Cycle();
      held = held && loop.top()->locked && StateOf(loop) == kStateLocked;
    }
  }
  test.Note(Format("writes of 10, 14, 10, 7, 0, 255, 10: lock held %.0f, N %.0f", held, loop.top()->n));
  test.Check(held, "a write of the present N or a refused N dropped the lock");
  return test.Finish();
}

// R20-9: a false lock at N + 1 or N - 1; the pump pulses start at 0.05, 0.3 or 1 ns and grow by T_ref / N.
bool DeadZoneWalk() {
  Case test("k7_deadzone_walk");
  for (int n : {8, 13}) {
    for (int side : {1, -1}) {
      for (double first : {50.0, 300.0, 1000.0}) {
        Scenario scenario;
        scenario.pump_width_ps = first;
        scenario.pump_width_step_ps = kRefPeriodPs / n;
        Loop loop(scenario);
        std::string name = Format("N = %.0f at %+.0f, first pulse %.2f ns", n, side, first / 1000);
        test.Check(StartAndLock(loop, n, 3000) > 0, name + ": no lock");
        loop.Run(200);
        // each pulse must show as a pump event one cycle after the cycle that carries it
        std::vector<int> pulse_at;
        std::vector<int> event_at;
        long first_pulse = -1;
        long fall = -1;
        // the ring jumps to the neighbouring harmonic
        loop.supply_step = static_cast<double>(n + side) / n - 1.0;
        long jump = loop.cycles();
        for (int i = 0; i < 400; i++) {
          long before = loop.pump_pulses();
          loop.Cycle();
          pulse_at.push_back(static_cast<int>(loop.pump_pulses() - before));
          event_at.push_back(loop.top()->pump_event_seen);
          if (first_pulse < 0 && pulse_at.back() > 0) first_pulse = loop.cycles();
          if (fall < 0 && !loop.top()->locked) fall = loop.cycles();
        }
        long delivered = 0;
        long seen = 0;
        long missed = 0;
        for (size_t i = 0; i + 1 < pulse_at.size(); i++) {
          delivered += pulse_at[i];
          seen += event_at[i + 1];
          missed += pulse_at[i] != event_at[i + 1];
        }
        test.Note(name + Format(": %.0f pump pulses, %.0f pump events one cycle later, %.0f cycles without a match",
                                delivered, seen, missed) +
                  Format("; locked fell %.0f cycles after the first pulse, %.0f after the jump",
                         fall < 0 || first_pulse < 0 ? -1 : fall - first_pulse, fall < 0 ? -1 : fall - jump));
        test.Check(delivered > 0, name + ": the model gave no pump pulse");
        test.Check(missed == 0 && seen == delivered, name + ": a pump pulse not counted");
        test.Check(fall >= 0 && first_pulse >= 0 && fall - first_pulse <= 3,
                   name + ": locked not cleared within 3 cycles of the first pulse");
      }
    }
  }
  return test.Finish();
}

// R20-4: the trim rule alone against the benches' rule (tracking_raised in benches/trim_rules.py, whose test has the
// same answers): searched to 20 with code 21 short; then codes up to 22 clean and 23 short, and a code short at
// the raised threshold where the code above is short at the threshold. The rule moves up at the ends of windows 16
// and 33 (windows at the raised threshold), reads the raised threshold again in window 50, and never applies 23.
// The product (RaisedGap = 0) has no raised window and holds 20: a listed miss there.
bool TrackingRaisedRule() {
  Case test("k7_tracking_raised_rule");
  Loop loop(Scenario{});
  Vbench_top* top = loop.top();
  top->trim_start = 1;
  loop.Cycle();
  top->trim_start = 0;
  for (int i = 0; i < 100 && !top->trim_done; i++) {
    top->trim_gap = top->trim_code > 20;
    loop.Cycle();
  }
  test.Check(top->trim_done && top->trim_code == 20, "the search did not end at 20");
  top->trim_track = 1;
  long start = loop.cycles();
  std::vector<long> raised;
  std::vector<std::pair<long, int>> moves;
  int highest = top->trim_code;
  bool raise_before = false;
  int code_before = top->trim_code;
  for (int i = 0; i < 60 * 64; i++) {
    top->trim_gap = top->trim_raise ? top->trim_code + 1 > 22 : top->trim_code > 22;
    loop.Cycle();
    long at = loop.cycles() - start;
    if (top->trim_raise && !raise_before) raised.push_back(at / 64);
    if (top->trim_code != code_before) moves.push_back({at, top->trim_code});
    raise_before = top->trim_raise;
    code_before = top->trim_code;
    highest = std::max(highest, static_cast<int>(top->trim_code));
  }
  std::string text = "windows at the raised threshold from cycle 64 x";
  for (long window : raised) text += " " + std::to_string(window);
  text += "; moves (cycle, code):";
  for (const auto& [at, code] : moves) text += " (" + std::to_string(at) + ", " + std::to_string(code) + ")";
  test.Note(text);
  std::string figures = Format(" (%.0f raised windows, %.0f moves, highest code %.0f)", raised.size(), moves.size(),
                               highest);
  test.CheckRaised(raised == std::vector<long>({16, 33, 50}),
                   "the raised windows are not windows 16, 33 and 50" + figures);
  test.CheckRaised(moves.size() == 2 && moves[0].second == 21 && moves[1].second == 22 && moves[0].first / 64 == 17 &&
                       moves[1].first / 64 == 34,
                   "not up to 21 after window 16 and to 22 after window 33" + figures);
  test.Check(highest <= 22, "code 23 applied");
  test.CheckRaised(highest >= 22, "code 22 never applied" + figures);
  return test.Finish();
}
