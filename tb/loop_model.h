// Behavioural loop around the controller for the logic bench
//
// One step is one reference cycle of T = 20 ns (cycle k ends at a rising reference edge). Per step:
//
//   ring       f = 960 MHz · corner / (1 + 0.04057 · band) · (1 + tune) · (1 + supply_step)
//   phases     ring += pulses · f · T                   (ring turns since the last fire)
//              divided += pulses · f · T / N            (times 1 + count_error under preset)
//   detector   e = clamp(e + Δdivided − 1, ±1)          (phase-frequency detector, in divided cycles)
//   helper     p = e, or with dz_en p = e − 0.15 · sign(e) beyond the dead zone and 0 inside it
//              I −= 0.02 · p,  kick = −0.3 · p          (vtune held at v_preset while preset)
//   sampler    s = wrap(ring − N · k) / N               (with sspd_en and a pulse in the ring)
//              I −= 0.02 · s,  kick −= 0.3 · s
//   tune       0 under preset, else clamp(clamp(I, ±0.08) + kick, ±0.08)
//   gap_short  trim ≥ gap_threshold
//   lo[i]      high where a pulse lies in quarter i of the ring at the rising reference edge
//
// The ring loses its pulses while fb is high or idle_b is low, launches one pulse on a rising edge of fire,
// and launches one more whenever the band changes with idle_b high and fb low (a stale bank unit).

#pragma once

#include <functional>
#include <memory>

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

// Settings of one case
struct Scenario {
  double corner = 1.0;
  int first_pulses = 1;
  double count_error = 0.0;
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
};
