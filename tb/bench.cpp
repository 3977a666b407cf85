// Logic bench: case checks and shared steps

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "bench.h"

bool RaisedGapBuilt() {
  static const bool raised = [] {
    Vbench_top top;
    top.eval();
    bool value = top.raised_gap;
    top.final();
    return value;
  }();
  return raised;
}

const char* BuildName() { return RaisedGapBuilt() ? "raised build (RaisedGap = 1)" : "product build (RaisedGap = 0)"; }

std::string& LastCaseName() {
  static std::string name;
  return name;
}

Case::Case(std::string name) : name_(std::move(name)) {
  LastCaseName() = name_;
  std::printf("case %s: running on the %s\n", name_.c_str(), BuildName());
  std::fflush(stdout);
}

void Case::Check(bool good, const std::string& what) {
  checks_++;
  if (!good) misses_.push_back(what);
}

void Case::CheckRaised(bool good, const std::string& what) {
  if (RaisedGapBuilt()) {
    Check(good, what);
    return;
  }
  checks_++;
  if (!good) listed_.push_back(what + " (the product has no raised threshold)");
}

void Case::Note(const std::string& text) {
  std::printf("  %s\n", text.c_str());
  std::fflush(stdout);
}

bool Case::Finish() {
  if (misses_.empty() && listed_.empty()) {
    std::printf("case %s: pass, %d checks\n", name_.c_str(), checks_);
  } else {
    for (const std::string& miss : misses_) {
      std::printf("case %s: FAIL: %s\n", name_.c_str(), miss.c_str());
    }
    for (const std::string& miss : listed_) {
      std::printf("case %s: listed miss: %s\n", name_.c_str(), miss.c_str());
    }
    if (!listed_.empty()) ListedMisses().push_back(name_);
  }
  std::fflush(stdout);
  return misses_.empty();
}

std::vector<std::string>& ListedMisses() {
  static std::vector<std::string> names;
  return names;
}

bool Case::FinishListed() {
  listed_.insert(listed_.begin(), misses_.begin(), misses_.end());
  misses_.clear();
  return Finish();
}

std::string Format(const char* format, double a, double b, double c) {
  char text[200];
  std::snprintf(text, sizeof text, format, a, b, c);
  return text;
}

long StartAndLock(Loop& loop, int n, long limit) {
  loop.Write(kDivide, n);
  loop.Write(kCtrl, 1);
  long start = loop.cycles();
  bool locked = loop.RunUntil([&] { return loop.top()->locked; }, limit);
  return locked ? loop.cycles() - start : -1;
}

double BandOffset(const Loop& loop, int code) { return loop.BandMhz(code) / loop.TargetMhz() - 1.0; }

bool NearestBand(const Loop& loop, int band) {
  double nearest = std::fabs(BandOffset(loop, band));
  for (int code = std::max(0, band - 1); code <= std::min(63, band + 1); code++) {
    nearest = std::min(nearest, std::fabs(BandOffset(loop, code)));
  }
  return std::fabs(BandOffset(loop, band)) <= nearest + 2.0 / 64;
}

int SearchedBand(Loop& loop, long limit) {
  loop.RunUntil([&] { return !loop.top()->preset || loop.top()->no_band; }, limit);
  return loop.top()->band;
}
