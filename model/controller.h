// Controller wrappers
#pragma once

#include <cstdint>
#include <memory>
#include <string>

namespace txpll {

// Host register addresses
enum Register : unsigned {
    kRegCtrl = 0,
    kRegBand = 1,
    kRegStatus = 2,
};

struct ControllerInputs {
    bool refclk = false;
    bool rst_n = false;
    bool en = false;
    bool fb = false;
    bool early = false;
    bool late = false;
    bool upreq = false;
    bool dnreq = false;
    bool host_write = false;
    unsigned host_addr = 0;
    std::uint16_t host_wdata = 0;
};

struct ControllerOutputs {
    std::uint16_t host_rdata = 0;
    unsigned band = 8;
    unsigned ratio = 4;
    bool preset = true;
    bool pump_en = false;
    bool limit = false;
    bool lock = false;
    bool lor = false;
    bool cal_fail = false;
};

// The loop calls evaluate after every change of the inputs, at the model time of
// the change, and the outputs hold until the next call
class Controller {
public:
    virtual ~Controller() = default;
    virtual void evaluate(const ControllerInputs& inputs, double time_s) = 0;
    virtual ControllerOutputs outputs() const = 0;
    virtual std::string name() const = 0;
};

// Outputs held by the caller, as the transistor bench's sources hold them. After
// changing them, call Loop::refresh_controller so that the loop takes them.
class HeldController : public Controller {
public:
    HeldController() = default;
    explicit HeldController(const ControllerOutputs& held) : held_(held) {}

    ControllerOutputs& held() { return held_; }
    void evaluate(const ControllerInputs&, double) override {}
    ControllerOutputs outputs() const override { return held_; }
    std::string name() const override { return "held"; }

private:
    ControllerOutputs held_;
};

// rtl/txpll_ctrl.sv through Verilator
class VerilatedController : public Controller {
public:
    VerilatedController();
    ~VerilatedController() override;
    VerilatedController(const VerilatedController&) = delete;
    VerilatedController& operator=(const VerilatedController&) = delete;

    void evaluate(const ControllerInputs& inputs, double time_s) override;
    ControllerOutputs outputs() const override;
    std::string name() const override { return "txpll_ctrl"; }

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

}  // namespace txpll
