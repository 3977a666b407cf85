// Behavioural loop around the controller for the logic bench

#include "loop_model.h"

#include <algorithm>
#include <cmath>
#include <vector>

namespace {

double wrap(double x) { return x - std::floor(x + 0.5); }
double clamp(double x, double limit) { return std::max(-limit, std::min(limit, x)); }

}  // namespace

Loop::Loop(const Scenario& scenario) : scenario_(scenario), top_(new Vbench_top) {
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

Loop::~Loop() { top_->final(); }

double Loop::BandMhz(int code) const { return kFastestMhz * scenario_.corner / (1.0 + kBankSlope * code); }
double Loop::RingMhz() const { return BandMhz(band_) * (1.0 + tune_) * (1.0 + supply_step); }
double Loop::TargetMhz() const { return kRefMhz * n_; }

void Loop::Cycle() {
  double period = kRefPeriodPs * (1.0 + phase_hit);
  phase_hit = 0.0;
  double ring_per_ps = pulses_ * RingMhz() * 1e-6;
  double divided_per_ps = divider_on_ ? ring_per_ps / n_ : 0.0;
  if (preset_) divided_per_ps *= 1.0 + scenario_.count_error;
  if (divider_on_ && scenario_.divided_mhz > 0) divided_per_ps = scenario_.divided_mhz * 1e-6;

  struct Event {
    double time;
    int kind;
    int level;
  };
  bool reference = !reference_stopped;
  std::vector<Event> events;
  if (top_->ref_clk) events.push_back({period / 2, 0, 0});
  if (pump_now_) {
    double width = std::min(18000.0, scenario_.pump_width_ps + pump_run_ * scenario_.pump_width_step_ps);
    events.push_back({1000.0, 1, 1});
    events.push_back({1000.0 + width, 1, 0});
    pump_pulses_++;
    pump_run_++;
  } else {
    pump_run_ = 0;
  }
  if (divided_per_ps > 0) {
    // div_clk follows the divided phase by the divider offset
    double delayed = divided_ - scenario_.divided_lead;
    double end = delayed + divided_per_ps * period;
    for (long half = static_cast<long>(std::floor(delayed * 2)) + 1; half <= end * 2; half++) {
      double time = (half / 2.0 - delayed) / divided_per_ps;
      if (scenario_.divided_jitter_ps > 0) {
        random_ = random_ * 1103515245u + 12345u;
        time += scenario_.divided_jitter_ps * (((random_ >> 8) & 0xffff) / 32767.5 - 1.0);
      }
      events.push_back({time, 2, (half % 2 == 0) ? 1 : 0});
    }
  }
  std::sort(events.begin(), events.end(),
            [](const Event& a, const Event& b) { return a.time < b.time; });
  divided_edge_ = -1.0;
  for (const Event& event : events) {
    if (event.kind == 2 && event.level == 1) {
      divided_edge_ = event.time / period;
      divided_edges_++;
    }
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
  sampler_phase_ += ring_advance - (reference ? n_ : 0);
  pump_now_ = false;
  if (divider_on_) {
    detector_ += divided_advance - (reference ? 1.0 : 0.0);
    while (detector_ >= 1.0) detector_ -= 1.0;
    while (detector_ <= -1.0) detector_ += 1.0;
  }
  double pump = 0.0;
  double kick = 0.0;
  if (preset_) {
    integral_ = 0.0;
  } else if (divider_on_) {
    double error = detector_ - scenario_.detector_offset;
    pump = error;
    if (dead_zone_) {
      pump = std::fabs(error) > kDeadZone ? error - std::copysign(kDeadZone, error) : 0.0;
      if (pump != 0.0) {
        pump_now_ = true;
        pump_seen = true;
      }
    }
    integral_ -= kHelperIntegral * scenario_.helper_gain * pump;
    kick -= kHelperProportional * scenario_.helper_gain * pump;
  }
  if (sampler_ && pulses_ > 0 && reference) {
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
  bool raised = top_->gap_raise;
  bool short_gap = gap_short_at ? gap_short_at(top_->trim, raised) : top_->trim + (raised ? 1 : 0) >= gap_threshold;
  top_->gap_short = (pulses_ > 0 && short_gap) ? 1 : 0;
  if (reference) top_->ref_clk = 1;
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
    detector_ = -scenario_.divided_lead;
    top_->div_clk = 0;
  }
  divider_on_ = top_->fll_en;
  preset_ = top_->preset;
  dead_zone_ = top_->dz_en;
  sampler_ = top_->sspd_en;
  band_ = top_->band;
  n_ = top_->n;
}

void Loop::Run(long count) {
  for (long i = 0; i < count; i++) Cycle();
}

bool Loop::RunUntil(const std::function<bool()>& done, long limit) {
  for (long i = 0; i < limit; i++) {
    if (done()) return true;
    Cycle();
  }
  return done();
}

void Loop::Write(int address, int data) {
  top_->bus_address = address;
  top_->bus_write_data = data;
  top_->bus_write = 1;
  Cycle();
  top_->bus_write = 0;
}

int Loop::Read(int address) {
  top_->bus_address = address;
  top_->eval();
  return top_->bus_read_data;
}
