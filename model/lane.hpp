// obrix-model: the lane, bit by bit, around the Verilated logic.
//
// Blocks, in the order a bit meets them (each block's state is one member group below, and
// reset() restores all of them, the random generators and the logic included):
//   transmitter  -> front end (pulse superposition, compression; frontend.hpp)
//   -> four samplers: data even/odd on the data interpolator's clock, edge even/odd on the
//      edge interpolator's. A clock edge falls one UI after the previous one, moved by the
//      interpolator curve when the code changed in between:
//          t_next = t_last + UI + wrap(pi_delay[code_now] - pi_delay[code_at_t_last]),
//      wrap into (-UI, UI] (an 8 GHz period is 2 UI), which keeps the instants on
//      clk_t0 + pi_delay[code] + n 2 UI as the parameter page defines them. Even edges are
//      the even samplers', odd edges the odd ones'. The sampler decides at the edge plus a
//      clock random-jitter draw N(0, rj_clk):
//          bit = [ f(v_lin(t + j)) + offset_mv[trim]/1000 + N(0, noise) > 0 ].
//      Input shorted (cal_o high): the sampler sees f(0). Bias off (afe_en_o low): 0 V.
//   -> deserialisers: 64 successive data decisions make one data word (bit n the n-th),
//      64 edge decisions one edge word; word m reaches the logic latency_ui UI after the
//      later of its data and edge words' last decisions, as one rising edge of the 250 MHz
//      word clock. While div_rst_o is high the deserialisers deliver zero words.
//   -> the Verilated obrix_ctrl (logic.hpp), whose trims, codes, boost, cal and enable are
//      registered outputs taken at that tick: decisions after the tick use them. The loop
//      latency is so latency_ui, the word time and the logic's own pipeline.
// Time is the transmitter's time axis in seconds; events (decisions of either clock and
// ticks of the logic) are processed in time order.
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <random>

#include "estimate.hpp"
#include "frontend.hpp"
#include "logic.hpp"
#include "params.hpp"

namespace obrix::model {

// What the measurement windows collect at each data decision.
struct Measure {
    BerAccumulator ber;           // the estimate (estimate.hpp)
    double min_margin_v[2];       // least signed distance s (v_det + offset), de and do
    std::int64_t decisions = 0;   // data decisions measured
    std::int64_t wrong = 0;       // decisions (with their random parts) unlike the bit meant
    Measure() { min_margin_v[0] = min_margin_v[1] = 1e300; }
};

class Lane {
public:
    Lane(const Params& p, const TxConfig& tx, std::uint64_t seed);
    Lane(const Lane&) = delete;
    Lane& operator=(const Lane&) = delete;

    // Everything to its state at time 0, then the logic's reset.
    void reset();

    // Runs until n more 250 MHz ticks have reached the logic.
    void run_ticks(std::int64_t n);
    // Runs tick by tick until pred() is true (checked after each tick) or max_ticks ran;
    // returns whether pred() became true.
    bool run_until(const std::function<bool()>& pred, std::int64_t max_ticks);

    Logic& logic() { return logic_; }
    Transmitter& tx() { return *tx_; }
    const FrontEnd& front_end() const { return fe_; }
    const Params& params() const { return p_; }
    double now() const { return now_; }

    // Measurement window over the data decisions.
    void start_measure() {
        meas_ = Measure();
        measuring_ = true;
    }
    Measure stop_measure() {
        measuring_ = false;
        return meas_;
    }

    // Called after every rising edge of clk_i (every second tick).
    void set_cycle_hook(std::function<void()> hook) { cycle_hook_ = std::move(hook); }
    // Called with each data and edge word as it reaches the logic.
    void set_word_hook(std::function<void(std::uint64_t, std::uint64_t)> hook) {
        word_hook_ = std::move(hook);
    }

    // Decisions made so far (data and edge), words delivered, the codes in use.
    std::int64_t data_decisions() const { return des_.count_total[0]; }
    int code_data_in_use() const { return clk_[0].code; }
    int trim_in_use(int s) const { return sam_[s].trim; }

private:
    struct Clock {
        int code = 0;             // code at the last edge
        double last_edge = 0;     // time of the last edge (without random jitter)
        int parity = 1;           // parity of the last edge: 0 even, 1 odd
    };
    struct Sampler {
        int trim = 32;
    };
    struct PendingTick {
        double t;
        std::uint64_t data, edge;
    };
    struct Deser {
        std::uint64_t word[2] = {0, 0};
        int count[2] = {0, 0};
        std::int64_t count_total[2] = {0, 0};
        std::deque<double> done_t[2];
        std::deque<std::uint64_t> done_w[2];
        std::deque<PendingTick> pending;
    };
    struct Controls {  // what the logic drives into the lane
        bool afe_en = false, cal = false, div_rst = true;
        int code[2] = {0, 16};
    };

    double next_edge(int c) const;
    void decide(int c);
    void do_tick();
    void apply_outputs();

    Params p_;
    TxConfig txcfg_;
    std::uint64_t seed_;
    // transmitter and front end
    std::unique_ptr<Transmitter> tx_;
    FrontEnd fe_;
    // clocks (0 data, 1 edge) and samplers (de do ee eo)
    Clock clk_[2];
    Sampler sam_[4];
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
    // deserialisers and gearbox input
    Deser des_;
    // logic and what it drives
    Logic logic_;
    Controls ctl_;
    // time and measurement
    double now_ = 0;
    bool measuring_ = false;
    Measure meas_;
    std::function<void()> cycle_hook_;
    std::function<void(std::uint64_t, std::uint64_t)> word_hook_;
};

}  // namespace obrix::model
