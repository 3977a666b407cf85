// Logic bench cases: the review's controller faults, tracking and the divided edge's place

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "bench.h"

namespace {

int StateOf(Loop& loop) { return loop.Read(kState) & 15; }

// Ring error from N times the reference, relative
double RingError(const Loop& loop) { return loop.RingMhz() / loop.TargetMhz() - 1.0; }

// The band whose v_preset frequency lies nearest a target
int NearestCode(const Loop& loop, double mhz) {
  int best = 0;
  for (int code = 0; code < 64; code++) {
    if (std::fabs(loop.BandMhz(code) / mhz - 1.0) < std::fabs(loop.BandMhz(best) / mhz - 1.0)) best = code;
  }
  return best;
}

// Three phase hits 300 cycles apart in lock; every one must relock without a failure or no_band.
void ThreePhaseHits(Case& test, Loop& loop, const std::string& where) {
  std::string relocks;
  bool all_relocked = true;
  for (int hit = 1; hit <= 3; hit++) {
    long start = loop.cycles();
    loop.phase_hit = 0.25;
    bool dropped = loop.RunUntil([&] { return !loop.top()->locked; }, 100);
    bool again = loop.RunUntil([&] { return loop.top()->locked || loop.top()->no_band; }, 1000);
    again = again && loop.top()->locked;
    relocks += " " + (again ? std::to_string(loop.cycles() - start) : std::string("never"));
    all_relocked = all_relocked && dropped && again;
    loop.Run(std::max(0L, 300 - (loop.cycles() - start)));
  }
  loop.Run(300);
  int state = StateOf(loop);
  test.Note(where + ": relocked after" + relocks + Format(" cycles; then no_band %.0f, state %.0f, fb %.0f",
                                                           loop.top()->no_band, state, loop.top()->fb));
  test.Check(all_relocked, where + ": a hit did not clear lock and relock within 1000 cycles");
  test.Check(!loop.top()->no_band && !(loop.Read(kStatus) & 4), where + ": no_band raised after the hits");
  test.Check(state == kStateLocked && loop.top()->locked && !loop.top()->fb, where + ": not locked after the hits");
  test.Check(((loop.Read(kState) >> 4) & 3) == 0, where + ": a hit that relocked counted as a failure");
}

}  // namespace

// div_clk where the helper and sampler leave it, at N = 8, 10 and 13
bool DividedEdgePlace() {
  Case test("divided_edge_place");
  for (int n : {8, 10, 13}) {
    Loop loop(Scenario{});
    test.Check(StartAndLock(loop, n, 1500) > 0, Format("no lock at N = %.0f", n));
    double low = 2.0;
    double high = -1.0;
    for (int i = 0; i < 500; i++) {
      loop.Cycle();
      low = std::min(low, loop.divided_edge());
      high = std::max(high, loop.divided_edge());
    }
    test.Note(Format("N = %.0f: div_clk rises %.4f to %.4f of a cycle after the rising reference edge", n, low, high));
    test.Check(std::fabs(low - kDividedLead) < 0.002 && std::fabs(high - kDividedLead) < 0.002,
               Format("N = %.0f: div_clk not 0.5 ns after the rising reference edge", n));
  }
  return test.Finish();
}

// div_clk at the falling edge that samples the count, moved up to 5 ps either way from one edge to the next
bool DividedEdgeAtSamplingInstant() {
  Case test("divided_edge_at_sampling_instant");
  Scenario scenario;
  scenario.divided_lead = 0.0;
  scenario.detector_offset = 0.5;
  scenario.divided_jitter_ps = 5.0;
  Loop loop(scenario);
  long lock_time = StartAndLock(loop, 10, 3000);
  double low = 2.0;
  double high = -1.0;
  int losses = 0;
  int wrong = 0;
  bool before = loop.top()->locked;
  for (int i = 0; i < 2000; i++) {
    loop.Cycle();
    if (loop.divided_edge() >= 0 && loop.top()->locked) {
      low = std::min(low, loop.divided_edge());
      high = std::max(high, loop.divided_edge());
    }
    if (before && !loop.top()->locked) losses++;
    before = loop.top()->locked;
    wrong += loop.Read(kCount) != 32;
  }
  test.Note(Format("locked after %.0f cycles (-1 for never); div_clk %.5f to %.5f of a cycle", lock_time, low, high));
  test.Note(Format("in 2000 cycles after lock: %.0f losses of lock, %.0f cycles with a last count other than 32",
                   losses, wrong));
  test.Check(lock_time > 0, "no lock with div_clk at the sampling instant");
  test.Check(losses == 0, "lock lost with div_clk at the sampling instant");
  return test.FinishListed();
}

// K1: phase hits at mid-bank (manual band 23, N = 10) and at band 0 (N = 8) relock without no_band.
bool PhaseHitsRelock() {
  Case test("k1_phase_hits_relock");
  {
    Loop loop(Scenario{});
    loop.Write(kDivide, 10);
    loop.Write(kBand, 23);
    loop.Write(kCtrl, 5);
    test.Check(loop.RunUntil([&] { return loop.top()->locked; }, 1500), "mid-bank: no lock at manual band 23");
    loop.Run(300);
    ThreePhaseHits(test, loop, "manual band 23");
  }
  {
    Scenario scenario;
    scenario.corner = 400.0 / kFastestMhz;
    Loop loop(scenario);
    test.Check(StartAndLock(loop, 8, 1500) > 0 && loop.top()->band == 0, "band 0: no lock at band 0");
    loop.Run(300);
    ThreePhaseHits(test, loop, "band 0");
  }
  return test.Finish();
}

// K1: a parked controller starts again at a slow rate and locks once a band reaches the target.
bool ParkedRetries() {
  Case test("k1_parked_controller_retries");
  Scenario scenario;
  scenario.corner = 400.0 * 0.90 / kFastestMhz;
  Loop loop(scenario);
  loop.Write(kDivide, 8);
  loop.Write(kCtrl, 1);
  bool parked = loop.RunUntil([&] { return loop.top()->no_band; }, 6000);
  long parked_at = loop.cycles();
  loop.Run(2);
  test.Check(parked && StateOf(loop) == kStateNoBand && loop.top()->fb, "not parked with band 0 10% slow");

  // The ring's supply rises: band 0 comes within 3% of 400 MHz.
  loop.supply_step = 400.0 * 0.97 / loop.BandMhz(0) - 1.0;
  bool left = loop.RunUntil([&] { return StateOf(loop) != kStateNoBand; }, 40000);
  long retry = loop.cycles() - parked_at;
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 3000);
  long lock_time = loop.cycles() - parked_at;
  loop.Run(300);
  test.Note(Format("parked at cycle %.0f; left the no_band state %.0f cycles later (%.0f for never)",
                   parked_at, left ? retry : -1, -1));
  test.Note(Format("locked %.0f, %.0f cycles after parking, no_band now %.0f", locked, lock_time, loop.top()->no_band));
  test.Check(left, "still parked 40000 cycles (800 us) after no_band");
  test.Check(!left || retry >= 10000, "retried within 10000 cycles (200 us) of parking");
  test.Check(locked && loop.top()->locked && std::fabs(RingError(loop)) < 100e-6, "not locked after the retry");
  test.Check(!loop.top()->no_band && !(loop.Read(kStatus) & 4), "no_band still raised after the lock");
  return test.Finish();
}

// K2: N = 8, then N = 13 written during the first band-change hold.
bool DivideDuringHold() {
  Case test("k2_new_n_during_band_change_hold");
  Loop loop(Scenario{});
  loop.Write(kDivide, 8);
  loop.Write(kCtrl, 1);
  test.Check(loop.RunUntil([&] { return StateOf(loop) == kStateHold; }, 300), "no band-change hold");
  loop.Write(kDivide, 13);
  long write = loop.cycles();
  int band = SearchedBand(loop, 5000);
  double offset = BandOffset(loop, band);
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 5000);
  long lock_time = loop.cycles() - write;
  loop.Run(200);
  test.Note(Format("searched band %.0f, %.2f%% from 650 MHz at v_preset; locked %.2f us after the write", band,
                   offset * 100, lock_time * 0.02));
  test.Check(std::fabs(offset) <= 0.052, "searched band more than 5.2% from 650 MHz");
  test.Check(locked && lock_time <= 1000, "not locked within 20 us of the write");
  test.Check(loop.top()->locked && std::fabs(RingError(loop)) < 100e-6 && loop.TargetMhz() == 650.0,
             "ring not at 650 MHz");
  return test.Finish();
}

// K2: a new N seen by the sequencer in each state, lock at the new N within 20 us of the write.
bool DivideInEachState() {
  Case test("k2_new_n_in_each_state");
  std::string missed;
  // Arm and fire come at start-up and again at each band change, after the search has begun.
  std::vector<std::pair<int, bool>> writes;
  for (int state = 0; state <= 13; state++) writes.push_back({state, false});
  for (int state : {kStateArm, kStateFire}) writes.push_back({state, true});
  for (const auto& [state, in_search] : writes) {
    std::string name = Format("state %.0f", state) + (in_search ? " (band change)" : "");
    // From N = 8 to 13 the first search step changes its decision. For the no_band state the slowest band runs
    // at 440 MHz, so N = 8 parks and N = 13 locks.
    Scenario scenario;
    int first = 8;
    int second = 13;
    if (state == kStateNoBand) scenario.corner = 440.0 * (1.0 + kBankSlope * 63) / kFastestMhz;

    // the cycle at which the state first reads, from a first run
    long at = -1;
    {
      Loop loop(scenario);
      loop.Write(kDivide, first);
      if (state != 0) loop.Write(kCtrl, 1);
      bool searched = false;
      auto reached = [&] {
        searched = searched || StateOf(loop) == kStateSearch;
        return StateOf(loop) == state && (searched || !in_search);
      };
      if (loop.RunUntil(reached, 8000)) at = loop.cycles();
    }
    if (at < 0) {
      test.Check(false, name + " not reached");
      continue;
    }

    // The same run again, with the write one cycle earlier, so that the sequencer sees the pulse in that state.
    Loop loop(scenario);
    loop.Write(kDivide, first);
    if (state != 0) loop.Write(kCtrl, 1);
    loop.Run(std::max(0L, at - 1 - loop.cycles()));
    loop.Write(kDivide, second);
    long write = loop.cycles();
    if (state == 0) loop.Write(kCtrl, 1);
    loop.Run(3);
    bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 5000);
    long lock_time = loop.cycles() - write;
    loop.Run(200);
    bool good = locked && lock_time <= 1000 && loop.top()->locked && std::fabs(RingError(loop)) < 100e-6 &&
                loop.TargetMhz() == kRefMhz * second && NearestBand(loop, loop.top()->band) &&
                std::fabs(BandOffset(loop, loop.top()->band)) <= 0.052;
    test.Note(name + Format(": N %.0f written, ", second) +
              Format("locked %.2f us after the write (%.0f for never), band %.0f", locked ? lock_time * 0.02 : -1,
                     -1, loop.top()->band) +
              Format(", %.1f ppm", RingError(loop) * 1e6));
    if (!good) missed += " " + name + ",";
    test.Check(good, name + ": not locked on the nearest band at the new N within 20 us of the write");
  }
  if (!missed.empty()) test.Note("states that missed:" + missed);
  return test.Finish();
}

// K3: N = 13 locked on band 1; the ring 11% fast moves the helper to band 2; then 6.5% slow, band 1 again.
bool MovedFlagCleared() {
  Case test("k3_moved_flag_cleared_on_lock");
  Scenario scenario;
  scenario.corner = 650.0 * (1.0 + kBankSlope) / kFastestMhz;
  Loop loop(scenario);
  test.Check(StartAndLock(loop, 13, 1500) > 0 && loop.top()->band == 1, "no lock on band 1");
  loop.Run(300);
  loop.supply_step = 0.11;
  bool moved = loop.RunUntil([&] { return loop.top()->locked && loop.top()->band == 2; }, 4000);
  long moved_at = loop.cycles();
  test.Note(Format("11%% fast: locked on band %.0f at cycle %.0f, no_band %.0f", loop.top()->band, moved_at,
                   loop.top()->no_band));
  test.Check(moved, "not locked on band 2 with the ring 11% fast");
  loop.Run(300);
  loop.supply_step = -0.065;
  bool back = loop.RunUntil([&] { return (loop.top()->locked && loop.top()->band == 1) || loop.top()->no_band; },
                            6000);
  test.Note(Format("6.5%% slow: band %.0f, locked %.0f, no_band %.0f", loop.top()->band, loop.top()->locked,
                   loop.top()->no_band) +
            Format(" at cycle %.0f", loop.cycles()));
  test.Check(back && loop.top()->locked && loop.top()->band == 1, "not locked on band 1 with the ring 6.5% slow");
  test.Check(!loop.top()->no_band, "no_band raised with band 1 within reach");
  return test.Finish();
}

// K4: ref_clk held low for 200 us while div_clk runs, then back.
bool ReferenceStops() {
  Case test("k4_reference_stops_and_returns");
  Loop loop(Scenario{});
  test.Check(StartAndLock(loop, 10, 1500) > 0, "no lock");
  loop.Run(300);
  loop.Write(kStatus, 0xff);
  loop.reference_stopped = true;
  long stop = loop.cycles();
  long cleared = -1;
  double rail = 0.0;
  double parked = 0.0;
  for (int i = 0; i < 10000; i++) {
    loop.Cycle();
    if (cleared < 0 && !loop.top()->locked) cleared = loop.cycles() - stop;
    rail = std::max(rail, std::fabs(loop.tune()));
    if (i >= 200) parked = std::max(parked, std::fabs(loop.tune()));
  }
  int status = loop.Read(kStatus);
  test.Note(Format("reference stopped 200 us: locked cleared after %.0f cycles (-1 for never), largest fine tune %.1f%%",
                   cleared, rail * 100) +
            Format(", %.1f%% from 4 us on", parked * 100));
  test.Note(Format("at the end: locked %.0f, dz_en %.0f, sspd_en %.0f", loop.top()->locked, loop.top()->dz_en,
                   loop.top()->sspd_en) +
            Format(", preset %.0f, status %.0f", loop.top()->preset, status));
  test.Check(cleared >= 0 && cleared <= 100, "locked not cleared within 2 us of the stop");
  test.Check(!loop.top()->dz_en && !loop.top()->sspd_en && loop.top()->preset,
             "loop not parked at v_preset with the dead zone and sampler off");
  test.Check(parked == 0.0, "vtune not held at v_preset from 4 us after the stop");
  test.Check(status & 32, "ref_lost not read in the status register");
  test.Check(!(status & 1), "locked read in the status register");

  // the reference returns
  loop.reference_stopped = false;
  long back = loop.cycles();
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, 3000);
  long lock_time = loop.cycles() - back;
  loop.Run(300);
  status = loop.Read(kStatus);
  test.Note(Format("reference back: locked %.0f, %.2f us later, status %.0f", locked, lock_time * 0.02, status));
  test.Check(locked && lock_time <= 1000 && loop.top()->locked && std::fabs(RingError(loop)) < 100e-6,
             "not locked within 20 us of the reference's return");
  test.Check((status & 32) && (status & 2), "ref_lost or lost not kept until cleared");
  loop.Write(kStatus, 32);
  test.Check(!(loop.Read(kStatus) & 32), "ref_lost not cleared by writing a one");
  return test.Finish();
}

// K5: N = 11, manual trim 33, locked, then manual mode off.
bool LeaveManual() {
  Case test("k5_leaving_manual_mode_keeps_trim");
  Loop loop(Scenario{});
  loop.Write(kDivide, 11);
  loop.Write(kBand, NearestCode(loop, 550.0));
  loop.Write(kTrim, 33);
  loop.Write(kCtrl, 5);
  test.Check(loop.RunUntil([&] { return loop.top()->locked; }, 1500), "no lock in manual mode");
  loop.Run(300);
  test.Check(loop.top()->trim == 33, "manual trim not applied");
  loop.Write(kCtrl, 1);
  int after = loop.top()->trim;
  int largest_step = 0;
  int previous = after;
  bool held = loop.top()->locked;
  for (int i = 0; i < 1000; i++) {
    loop.Cycle();
    largest_step = std::max(largest_step, std::abs(loop.top()->trim - previous));
    previous = loop.top()->trim;
    held = held && loop.top()->locked;
  }
  test.Note(Format("trim %.0f one cycle after manual mode ends, largest step %.0f, trim %.0f after 1000 cycles",
                   after, largest_step, loop.top()->trim) +
            Format(", lock held %.0f", held));
  test.Check(std::abs(after - 33) <= 1, "trim jumped when manual mode ended");
  test.Check(largest_step <= 1, "trim moved more than one code at once");
  test.Check(held, "lock lost when manual mode ended");
  test.Check(loop.top()->trim == 39, "trim did not track to 39, below the code that calls short");
  return test.Finish();
}

// V4: tracking stays below the code that calls short.
bool TrackingBelowShort() {
  Case test("v4_tracking_stays_below_short_code");
  Loop loop(Scenario{});
  test.Check(StartAndLock(loop, 10, 1500) > 0 && loop.top()->trim == 39, "no lock at trim 39");
  int at_short = 0;
  int highest = 0;
  for (int i = 0; i < 2000; i++) {
    loop.Cycle();
    at_short += loop.top()->trim >= loop.gap_threshold;
    highest = std::max(highest, static_cast<int>(loop.top()->trim));
  }
  test.Note(Format("gap_short from code %.0f: %.0f of 2000 locked cycles at a code that calls short, highest %.0f",
                   loop.gap_threshold, at_short, highest));
  test.Check(at_short == 0, "tracking applied a code that calls short");
  test.Check(loop.top()->locked && loop.top()->trim == 39, "trim not held at 39");
  return test.Finish();
}
