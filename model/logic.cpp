// obrix-model: the Verilated obrix_ctrl, clocked as logic.hpp says.
#include "logic.hpp"

#include "Vobrix_ctrl.h"
#include "verilated.h"

namespace obrix::model {

struct Logic::Impl {
    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vobrix_ctrl> top;
    Impl() : ctx(new VerilatedContext) {
        ctx->randReset(0);  // every undriven initial value 0 (reset defines them anyway)
        top.reset(new Vobrix_ctrl(ctx.get(), "obrix_ctrl"));
    }
    ~Impl() {
        if (top) top->final();
    }
};

Logic::Logic() { reset(); }
Logic::~Logic() = default;

void Logic::reset() {
    impl_.reset();  // the old model goes first: nothing of it survives
    impl_.reset(new Impl);
    ticks_ = 0;
    writes_.clear();
    we_active_ = false;
    auto& t = *impl_->top;
    t.clk_250_i = 0;
    t.clk_i = 0;
    t.rst_ni = 0;
    t.data_i = 0;
    t.edge_i = 0;
    t.reg_addr_i = 0;
    t.reg_we_i = 0;
    t.reg_wdata_i = 0;
    // An edge of rst_ni that the model sees: the asynchronous reset acts before any clock.
    t.rst_ni = 1;
    t.eval();
    t.rst_ni = 0;
    t.eval();
    sample_outputs();
}

void Logic::write(int addr, std::uint32_t value) { writes_.push_back({addr, value}); }

std::uint32_t Logic::read(int addr) {
    auto& t = *impl_->top;
    const auto keep = t.reg_addr_i;
    t.reg_addr_i = static_cast<CData>(addr & 0xf);
    t.eval();
    const std::uint32_t v = t.reg_rdata_o;
    t.reg_addr_i = keep;
    t.eval();
    return v;
}

void Logic::tick(std::uint64_t data, std::uint64_t edge) {
    auto& t = *impl_->top;
    const bool rise125 = (ticks_ % 2) == 0;
    t.data_i = data;
    t.edge_i = edge;
    if (rise125) {
        // Register port: a write is held for exactly one clk_i cycle.
        if (we_active_) {
            t.reg_we_i = 0;
            we_active_ = false;
        } else if (!writes_.empty() && !in_reset()) {
            t.reg_addr_i = static_cast<CData>(writes_.front().addr & 0xf);
            t.reg_wdata_i = writes_.front().value;
            t.reg_we_i = 1;
            writes_.pop_front();
            we_active_ = true;
        }
    }
    t.eval();  // inputs settle before the edge
    t.clk_250_i = 1;
    t.clk_i = rise125 ? 1 : 0;
    t.eval();
    t.clk_250_i = 0;
    t.eval();
    ++ticks_;
    if (ticks_ == kResetTicks) {  // after an odd tick: clk_i is low
        t.rst_ni = 1;
        t.eval();
    }
    sample_outputs();
}

void Logic::sample_outputs() {
    auto& t = *impl_->top;
    out_.afe_en = t.afe_en_o;
    out_.div_rst = t.div_rst_o;
    out_.cal = t.cal_o;
    out_.lock = t.lock_o;
    out_.cal_fail = t.cal_fail_o;
    out_.boost = t.boost_o & 7;
    out_.trim[0] = t.trim_de_o & 63;
    out_.trim[1] = t.trim_do_o & 63;
    out_.trim[2] = t.trim_ee_o & 63;
    out_.trim[3] = t.trim_eo_o & 63;
    out_.code_data = t.code_data_o & 63;
    out_.code_edge = t.code_edge_o & 63;
}

}  // namespace obrix::model
