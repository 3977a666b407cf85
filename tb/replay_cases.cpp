// Logic bench cases: the trim rule on written and recorded gap_short sequences

#include <algorithm>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "bench.h"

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

namespace {

// Columns of the sequences that the trim and tracking benches record
const std::vector<std::string> kSearchColumns = {"bit", "trial", "gap_short", "kept", "code"};
const std::vector<std::string> kTrackingColumns = {"window", "code", "gap_short", "next"};


std::vector<std::string> Words(const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

}  // namespace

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

namespace {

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

}  // namespace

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
