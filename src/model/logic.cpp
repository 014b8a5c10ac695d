#include "logic.hpp"

#include "Vvelring_ctrl.h"
#include "verilated.h"

namespace velring::model {

struct Logic::Model {
    VerilatedContext context;
    Vvelring_ctrl top{&context};
};

Logic::Logic() : model_(std::make_unique<Model>()) {
    auto& top = model_->top;
    top.rst_ni = 0;
    top.ref_clk_i = 0;
    top.fb_clk_i = 0;
    top.fb_strobe_i = 0;
    top.fb_early_i = 0;
    top.up_i = 0;
    top.dn_i = 0;
    top.psel_i = 0;
    top.penable_i = 0;
    top.pwrite_i = 0;
    top.paddr_i = 0;
    top.pwdata_i = 0;
    top.eval();
}

Logic::~Logic() {
    model_->top.final();
}

void Logic::reset(bool asserted) {
    model_->top.rst_ni = asserted ? 0 : 1;
    model_->top.eval();
}

void Logic::reference(bool level) {
    model_->top.ref_clk_i = level;
    model_->top.eval();
}

void Logic::feedback(bool level) {
    model_->top.fb_clk_i = level;
    model_->top.eval();
}

void Logic::strobe(bool level) {
    model_->top.fb_strobe_i = level;
    model_->top.eval();
}

void Logic::early(bool level) {
    model_->top.fb_early_i = level;
    model_->top.eval();
}

void Logic::detector(bool up, bool down) {
    model_->top.up_i = up;
    model_->top.dn_i = down;
    model_->top.eval();
}

void Logic::bus(bool select, bool enable, bool write, int address, int data) {
    auto& top = model_->top;
    top.psel_i = select;
    top.penable_i = enable;
    top.pwrite_i = write;
    top.paddr_i = address & 0xf;
    top.pwdata_i = data & 0xff;
    top.eval();
}

int Logic::band() const { return model_->top.band_o; }
int Logic::m_code() const { return model_->top.m_o; }
bool Logic::pump_enabled() const { return model_->top.pump_en_o; }
bool Logic::vctrl_hold() const { return model_->top.vctrl_hold_o; }
bool Logic::lock() const { return model_->top.lock_o; }
bool Logic::reference_lost() const { return model_->top.ref_lost_o; }
int Logic::read_data() const { return model_->top.prdata_o; }

}  // namespace velring::model
