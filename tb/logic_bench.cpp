// Controller bench around a behavioural loop
//
// logic_bench [--cases NAME,NAME,...] TRIM_SEQUENCE [RECORDED ...]
// runs every case, or only the named ones; an unknown name stops the bench with status 2.

#include <cstdio>
#include <functional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "bench.h"
#include "verilated.h"

namespace {

struct Entry {
  std::string name;
  std::function<bool()> run;
};

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  // options, then the trim sequence and the recorded sequences
  std::vector<std::string> arguments;
  std::set<std::string> wanted;
  bool filtered = false;
  for (int i = 1; i < argc; i++) {
    std::string argument = argv[i];
    if (argument == "--cases") {
      if (i + 1 >= argc) {
        std::fprintf(stderr, "--cases needs a list of case names\n");
        return 2;
      }
      filtered = true;
      std::istringstream names(argv[++i]);
      std::string name;
      while (std::getline(names, name, ',')) {
        if (!name.empty()) wanted.insert(name);
      }
    } else if (argument.rfind("+verilator", 0) != 0) {
      arguments.push_back(argument);
    }
  }
  if (filtered && wanted.empty()) {
    std::fprintf(stderr, "--cases names no case\n");
    return 2;
  }
  std::string cases = arguments.empty() ? "tests/cases/trim_gap_sequence.txt" : arguments[0];
  std::vector<std::string> recorded_paths(arguments.begin() + (arguments.empty() ? 0 : 1), arguments.end());

  std::vector<Entry> list;
  for (int n = 8; n <= 13; n++) list.push_back({"cold_start_n" + std::to_string(n), [n] { return ColdStart(n); }});

  // bank ends: 400 MHz at the fastest band, 650 MHz at the slowest
  auto bank_end = [&list](const std::string& name, double corner, int n, bool reachable, int end) {
    list.push_back({name, [=] { return BankEnd(name, corner, n, reachable, end); }});
  };
  double slowest = (1.0 + kBankSlope * 63) / kFastestMhz;
  bank_end("band_reachable_fast_end", 400.0 * 0.96 / kFastestMhz, 8, true, 0);
  bank_end("band_unreachable_fast_end", 400.0 * 0.90 / kFastestMhz, 8, false, 0);
  bank_end("band_reachable_slow_end", 650.0 * 1.04 * slowest, 13, true, 63);
  bank_end("band_unreachable_slow_end", 650.0 * 1.10 * slowest, 13, false, 63);

  // R4: count error both ways, targets near both ends of the bank
  auto count_error = [&list](const std::string& name, double corner, int n, double error) {
    list.push_back({name, [=] { return CountError(name, corner, n, error); }});
  };
  double near_fast = 400.0 * (1.0 + kBankSlope * 1.5) / kFastestMhz;
  double near_slow = 650.0 * (1.0 + kBankSlope * 61.5) / kFastestMhz;
  count_error("r4_fast_end_counts_high", near_fast, 8, 0.031);
  count_error("r4_fast_end_counts_low", near_fast, 8, -0.031);
  count_error("r4_slow_end_counts_high", near_slow, 13, 0.031);
  count_error("r4_slow_end_counts_low", near_slow, 13, -0.031);

  list.push_back({"r4_search_ends_a_step_fast", WholeStep});
  list.push_back({"c1_pump_pulse_after_handover", DeadZoneBalance});
  list.push_back({"c4_trim_tracking", TrimTracking});
  list.push_back({"c5_false_locks_beyond_last_band", FalseLocks});
  list.push_back({"phase_hit", PhaseHit});
  list.push_back({"n_change_while_locked", NewDivide});
  list.push_back({"bad_n_write", BadDivide});
  list.push_back({"two_pulses_at_release", TwoPulses});
  list.push_back({"register_reads", Registers});
  list.push_back({"g6_band_change_under_idle_hold", BandChangeUnderHold});
  list.push_back({"trim_decisions", [cases] { return TrimDecisions(cases); }});

  // sequences recorded from transistor runs, each file a case
  int searches = 0;
  int trackings = 0;
  for (const std::string& path : recorded_paths) {
    std::string name = path.substr(path.find_last_of('/') + 1);
    name = "replay_" + name.substr(0, name.rfind(".txt"));
    list.push_back({name, [path, &searches, &trackings] {
                      Recorded recorded = ReadRecorded(path);
                      searches += recorded.kind == "search";
                      trackings += recorded.kind == "tracking";
                      return Replay(recorded);
                    }});
  }
  list.push_back({"replay_recorded_sequences", [&searches, &trackings, &recorded_paths] {
                    // the kinds of the given files, read again where their own cases did not run
                    if (searches == 0 && trackings == 0) {
                      for (const std::string& path : recorded_paths) {
                        Recorded recorded = ReadRecorded(path);
                        searches += recorded.kind == "search";
                        trackings += recorded.kind == "tracking";
                      }
                    }
                    Case test("replay_recorded_sequences");
                    test.Check(searches > 0 && trackings > 0,
                               "no recorded search or no recorded tracking sequence given");
                    return test.Finish();
                  }});
  list.push_back({"helper_beyond_reach_alternating", BeyondReach});
  list.push_back({"helper_pull_in_from_search_error", HelperPullIn});

  list.push_back({"divided_edge_place", DividedEdgePlace});
  list.push_back({"divided_edge_at_sampling_instant", DividedEdgeAtSamplingInstant});
  list.push_back({"k1_phase_hits_relock", PhaseHitsRelock});
  list.push_back({"k1_parked_controller_retries", ParkedRetries});
  list.push_back({"k2_new_n_during_band_change_hold", DivideDuringHold});
  list.push_back({"k2_new_n_in_each_state", DivideInEachState});
  list.push_back({"k3_moved_flag_cleared_on_lock", MovedFlagCleared});
  list.push_back({"k4_reference_stops_and_returns", ReferenceStops});
  list.push_back({"k5_leaving_manual_mode_keeps_trim", LeaveManual});
  list.push_back({"v4_tracking_stays_below_short_code", TrackingBelowShort});

  list.push_back({"k7_watchdog_locked_hold", WatchdogLockedHold});
  list.push_back({"k7_watchdog_ref_stop", WatchdogReferenceStop});
  list.push_back({"k7_noband_transient", NoBandTransient});
  list.push_back({"k7_track_noisy_short", TrackNoisyShort});
  list.push_back({"k7_tracking_raised_rule", TrackingRaisedRule});
  list.push_back({"k7_manual_exit_trim", ManualExitTrim});
  list.push_back({"k7_manual_new_n", ManualNewDivide});
  list.push_back({"k7_manual_enter_mid_search", ManualEnterMidSearch});
  list.push_back({"k7_new_n_parked", NewDivideParked});
  list.push_back({"k7_divide_write_same_or_bad", DivideWriteSameOrBad});
  list.push_back({"k7_deadzone_walk", DeadZoneWalk});

  // every name asked for must be a case of the list
  std::set<std::string> known;
  for (const Entry& entry : list) known.insert(entry.name);
  bool unknown = false;
  for (const std::string& name : wanted) {
    if (!known.count(name)) {
      std::fprintf(stderr, "unknown case %s\n", name.c_str());
      unknown = true;
    }
  }
  if (unknown) return 2;

  std::printf("logic bench built with RaisedGap = %d: %s\n", RaisedGapBuilt() ? 1 : 0,
              filtered ? "the cases named" : "every case");
  int failures = 0;
  int run = 0;
  for (const Entry& entry : list) {
    if (filtered && !wanted.count(entry.name)) continue;
    run++;
    bool passed = entry.run();
    // the case list's name must be the one the case reports under
    if (LastCaseName() != entry.name) {
      std::printf("case %s: FAIL: the case ran as %s\n", entry.name.c_str(), LastCaseName().c_str());
      passed = false;
    }
    failures += passed ? 0 : 1;
  }

  // listed misses are printed and not counted
  std::string listed;
  for (const std::string& name : ListedMisses()) listed += " " + name;
  std::printf("cases run on the %s: %d\n", BuildName(), run);
  std::printf("listed misses, not counted:%s\n", listed.empty() ? " none" : listed.c_str());
  std::printf("failures = %d\n", failures);
  return 0;
}
