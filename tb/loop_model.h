// Behavioural loop around the controller for the logic bench
//
// One step is one reference cycle of T = 20 ns (cycle k ends at a rising reference edge). Per step:
//
//   ring       f = 960 MHz · corner / (1 + 0.04057 · band) · (1 + tune) · (1 + supply_step)
//   phases     ring += pulses · f · T                   (ring turns since the last fire)
//              divided += pulses · f · T / N            (times 1 + count_error under preset)
//              div_clk rises where divided − lead crosses a whole number (the divider's delay)
//   detector   e += Δdivided − 1 (Δdivided alone while the reference is stopped), less one whole cycle
//              where |e| ≥ 1, a cycle slip that keeps the sign; e is how far the div_clk edge leads the
//              rising reference edge, and the divider starts with e = −lead
//              In lock the sampler holds a ring edge at the reference edge, so div_clk rises lead after it.
//   helper     p = e − offset (gains times helper_gain), or with dz_en p less 0.15 · sign(p) beyond the dead zone and 0 inside it
//              (offset 0 but in the case that puts div_clk at the sampling instant)
//              I −= 0.02 · p,  kick = −0.3 · p          (vtune held at v_preset while preset)
//   sampler    s = wrap(ring − N · k) / N               (with sspd_en and a pulse in the ring)
//              I −= 0.02 · s,  kick −= 0.3 · s
//   tune       0 under preset, else clamp(clamp(I, ±0.08) + kick, ±0.08)
//   gap_short  trim ≥ gap_threshold, trim + 1 ≥ gap_threshold with gap_raise (the threshold one code's step
//              and a margin higher), or gap_short_at(trim, gap_raise) where a case sets it
//   lo[i]      high where a pulse lies in quarter i of the ring at the rising reference edge
//
// The ring loses its pulses while fb is high or idle_b is low, launches one pulse on a rising edge of fire,
// and launches one more whenever the band changes with idle_b high and fb low (a stale bank unit).

#pragma once

#include <functional>
#include <memory>
#include <vector>

#include "Vbench_top.h"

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

// div_clk's place after the rising reference edge in lock. The transistor loop bench enables its helper so that
// the divider's first edge comes 0.5 ns after a rising reference edge (DIVIDER_LEAD in benches/loop.py), with
// tap 0 placed 25 ps after the sampling edge, and the take-over layer of benches/controller_run.py gives the
// controller the reference itself as div_clk until that edge. 0.5 ns is 0.025 of a cycle. The controller
// samples the count on the falling reference edge, at 0.5.
constexpr double kDividedLead = 0.025;

// Settings of one case
struct Scenario {
  double corner = 1.0;
  int first_pulses = 1;
  double count_error = 0.0;
  double divided_lead = kDividedLead;
  // the detector's settled point, cycles that div_clk leads the rising reference edge
  double detector_offset = 0.0;
  // each divided edge moved by up to this much either way, from a fixed seed
  double divided_jitter_ps = 0.0;
  // div_clk held at this rate while the divider runs, whatever the ring does (0: the ring's rate over N)
  double divided_mhz = 0.0;
  // the helper's gains, relative to kHelperProportional and kHelperIntegral
  double helper_gain = 1.0;
  // each pump pulse's width: the first, and the growth from one pulse to the next
  double pump_width_ps = 2000.0;
  double pump_width_step_ps = 0.0;
};

// Behavioural ring, divider, helper and sampler around the controller
class Loop {
 public:
  explicit Loop(const Scenario& scenario);
  ~Loop();

  Vbench_top* top() { return top_.get(); }
  long cycles() const { return cycles_; }
  int pulses() const { return pulses_; }
  int stale_launches() const { return stale_launches_; }
  int fires() const { return fires_; }
  double gap_threshold = 40.0;
  double supply_step = 0.0;
  double phase_hit = 0.0;
  bool pump_seen = false;
  // ref_clk held low, div_clk running
  bool reference_stopped = false;
  // gap_short by applied trim code and the detector's raised threshold, in place of the default where set
  std::function<bool(int, bool)> gap_short_at;
  // rising div_clk edges and pump pulses since the start
  long divided_edges() const { return divided_edges_; }
  long pump_pulses() const { return pump_pulses_; }

  // The divided edge's place in the last cycle, in cycles after the rising reference edge (-1 for none)
  double divided_edge() const { return divided_edge_; }
  // The vtune offset that the fine tune asks for, relative
  double tune() const { return tune_; }

  double BandMhz(int code) const;
  double RingMhz() const;
  double TargetMhz() const;

  // One reference cycle: the interval's divided and pump edges, the falling edge, then the rising edge.
  void Cycle();
  void Run(long count);
  // Run until a condition holds; false if it never does.
  bool RunUntil(const std::function<bool()>& done, long limit);
  void Write(int address, int data);
  int Read(int address);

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
  double divided_edge_ = -1.0;
  unsigned random_ = 1;
  long divided_edges_ = 0;
  long pump_pulses_ = 0;
  int pump_run_ = 0;
};
