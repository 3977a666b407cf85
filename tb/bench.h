// Logic bench: register map, case checks and the cases

#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "loop_model.h"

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

// The build: the controller's RaisedGap, read from the built top, and the build's name
bool RaisedGapBuilt();
const char* BuildName();
// The name of the last case started, which the case list compares with its own
std::string& LastCaseName();

// Checks of one case
class Case {
 public:
  explicit Case(std::string name);
  void Check(bool good, const std::string& what);
  // A check of what only the detector's raised threshold gives: counted where RaisedGap = 1, and in the product
  // build (RaisedGap = 0) a listed miss, printed with the case's figures and not counted
  void CheckRaised(bool good, const std::string& what);
  void Note(const std::string& text);
  bool Finish();
  // A listed miss: printed, and not counted as a failure
  bool FinishListed();

 private:
  std::string name_;
  int checks_ = 0;
  std::vector<std::string> misses_;
  std::vector<std::string> listed_;
};

// Names of the cases that ended as listed misses
std::vector<std::string>& ListedMisses();

std::string Format(const char* format, double a, double b = 0, double c = 0);

// Start a loop with N and wait for lock; returns the cycles taken, or -1.
long StartAndLock(Loop& loop, int n, long limit);
// The band's relative offset from the target at v_preset
double BandOffset(const Loop& loop, int code);
// No neighbour of the band is nearer the target by more than two counts of a 64-cycle window.
bool NearestBand(const Loop& loop, int band);
// Record the band at the end of the search, when preset first falls.
int SearchedBand(Loop& loop, long limit);

// start-up, search, helper and lock (logic_cases.cpp)
bool ColdStart(int n);
bool BankEnd(const std::string& name, double corner, int n, bool reachable, int end);
bool CountError(const std::string& name, double corner, int n, double count_error);
bool WholeStep();
bool DeadZoneBalance();
bool TrimTracking();
bool FalseLocks();
bool PhaseHit();
bool NewDivide();
bool BadDivide();
bool TwoPulses();
bool Registers();
bool BandChangeUnderHold();
bool BeyondReach();
bool HelperPullIn();

// the review's faults, tracking and the divided edge (fault_cases.cpp)
bool DividedEdgePlace();
bool DividedEdgeAtSamplingInstant();
bool PhaseHitsRelock();
bool ParkedRetries();
bool DivideDuringHold();
bool DivideInEachState();
bool MovedFlagCleared();
bool ReferenceStops();
bool LeaveManual();
bool TrackingBelowShort();

// the fresh review of the controller repair (review_cases.cpp)
bool WatchdogLockedHold();
bool WatchdogReferenceStop();
bool NoBandTransient();
bool TrackNoisyShort();
bool TrackingRaisedRule();
bool ManualExitTrim();
bool ManualNewDivide();
bool ManualEnterMidSearch();
bool NewDivideParked();
bool DivideWriteSameOrBad();
bool DeadZoneWalk();

// trim rule and recorded sequences (replay_cases.cpp)
bool TrimDecisions(const std::string& path);

// A recorded sequence: its kind, its rows, gap_short by applied code, and why it can't be replayed
struct Recorded {
  std::string name;
  std::string kind;
  std::vector<std::vector<int>> rows;
  std::map<int, int> short_at;
  std::string error;
};

Recorded ReadRecorded(const std::string& path);
// A sequence recorded from a transistor run, replayed through the RTL's trim rule
bool Replay(const Recorded& recorded);
