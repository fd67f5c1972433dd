// obrix-model: the Verilated logic (top obrix_ctrl of rtl/) and how the model clocks it.
//
// Clocks. One call of tick() is one rising edge of the 250 MHz word clock clk_250_i, with
// the deserialiser's data and edge words on data_i/edge_i. clk_i (125 MHz) is clk_250_i
// divided by two outside the logic: it rises with every even tick (0, 2, 4, ...) and falls
// with every odd one. Outputs are read after each tick.
//
// Reset. reset() builds a fresh Verilated model (nothing survives from a previous run),
// holds rst_ni low (asserted asynchronously before the first edge) for kResetTicks ticks and
// releases it after an odd tick, i.e. while clk_i is low, synchronously to clk_i.
//
// Register port. write() queues a write; it is put on reg_addr_i/reg_wdata_i with
// reg_we_i high before the next rising edge of clk_i and held for exactly that one clk_i
// cycle. read() sets reg_addr_i and evaluates the combinational reg_rdata_o.
#pragma once

#include <cstdint>
#include <deque>
#include <memory>

namespace obrix::model {

struct LogicOutputs {
    bool afe_en = false, div_rst = true, cal = false, lock = false, cal_fail = false;
    int boost = 7;
    int trim[4] = {32, 32, 32, 32};  // de do ee eo
    int code_data = 0, code_edge = 16;
};

class Logic {
public:
    static constexpr int kResetTicks = 8;

    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void reset();
    void tick(std::uint64_t data, std::uint64_t edge);
    void write(int addr, std::uint32_t value);
    std::uint32_t read(int addr);
    const LogicOutputs& out() const { return out_; }
    std::int64_t ticks() const { return ticks_; }
    bool in_reset() const { return ticks_ < kResetTicks; }
    // 125 MHz cycles since reset was released.
    std::int64_t cycles_since_release() const {
        return ticks_ <= kResetTicks ? 0 : (ticks_ - kResetTicks) / 2;
    }
    bool writes_pending() const { return !writes_.empty() || we_active_; }

private:
    struct Impl;
    void sample_outputs();
    std::unique_ptr<Impl> impl_;
    LogicOutputs out_;
    std::int64_t ticks_ = 0;
    struct Write {
        int addr;
        std::uint32_t value;
    };
    std::deque<Write> writes_;
    bool we_active_ = false;
};

}  // namespace obrix::model
