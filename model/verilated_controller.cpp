// Verilated controller
#include "Vtxpll_ctrl.h"
#include "controller.h"
#include "verilated.h"

#include <cmath>

namespace txpll {

struct VerilatedController::Impl {
    VerilatedContext context;
    Vtxpll_ctrl top{&context};
};

VerilatedController::VerilatedController() : impl_(new Impl)
{
    impl_->top.refclk = 0;
    impl_->top.rst_n = 0;
    impl_->top.en = 0;
    impl_->top.eval();
}

VerilatedController::~VerilatedController()
{
    impl_->top.final();
}

void VerilatedController::evaluate(const ControllerInputs& inputs, double time_s)
{
    Vtxpll_ctrl& top = impl_->top;
    impl_->context.time(static_cast<uint64_t>(std::llround(time_s * 1e12)));
    top.refclk = inputs.refclk;
    top.rst_n = inputs.rst_n;
    top.en = inputs.en;
    top.fb = inputs.fb;
    top.early = inputs.early;
    top.late = inputs.late;
    top.upreq = inputs.upreq;
    top.dnreq = inputs.dnreq;
    top.host_write = inputs.host_write;
    top.host_addr = inputs.host_addr & 3u;
    top.host_wdata = inputs.host_wdata;
    top.eval();
}

ControllerOutputs VerilatedController::outputs() const
{
    const Vtxpll_ctrl& top = impl_->top;
    ControllerOutputs out;
    out.host_rdata = top.host_rdata;
    out.band = top.band;
    out.ratio = top.ratio;
    out.preset = top.preset;
    out.pump_en = top.pump_en;
    out.limit = top.limit;
    out.lock = top.lock;
    out.lor = top.lor;
    out.cal_fail = top.cal_fail;
    return out;
}

}  // namespace txpll
