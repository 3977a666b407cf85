// Controller bench around a behavioural loop

#include <cstdio>
#include <string>

#include "bench.h"
#include "verilated.h"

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

  count(DividedEdgePlace());
  count(DividedEdgeAtSamplingInstant());
  count(PhaseHitsRelock());
  count(ParkedRetries());
  count(DivideDuringHold());
  count(DivideInEachState());
  count(MovedFlagCleared());
  count(ReferenceStops());
  count(LeaveManual());
  count(TrackingBelowShort());

  count(WatchdogLockedHold());
  count(WatchdogReferenceStop());
  count(NoBandTransient());
  count(TrackNoisyShort());
  count(TrackingRaisedRule());
  count(ManualExitTrim());
  count(ManualNewDivide());
  count(ManualEnterMidSearch());
  count(NewDivideParked());
  count(DivideWriteSameOrBad());
  count(DeadZoneWalk());

  // listed misses are printed and not counted
  std::string listed;
  for (const std::string& name : ListedMisses()) listed += " " + name;
  std::printf("listed misses, not counted:%s\n", listed.empty() ? " none" : listed.c_str());
  std::printf("failures = %d\n", failures);
  return 0;
}
