// Logic bench cases: start-up, band search, helper, lock and registers

#include <algorithm>
#include <cmath>
#include <set>
#include <string>
#include <vector>

#include "bench.h"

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
  // K1: a reacquisition that locks again has not failed.
  int failures = (loop.Read(kState) >> 4) & 3;
  test.Check(failures == 0, "a loss that relocked counted as a failed reacquisition");
  test.Check(loop.Read(kStatus) & 2, "lost not set");
  loop.Run(4200);
  test.Check(((loop.Read(kState) >> 4) & 3) == 0 && loop.top()->locked, "lock not held");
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
