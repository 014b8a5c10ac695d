#include "model_plant.hpp"

#include "loop.hpp"
#include "parameters.hpp"

#include <algorithm>

namespace velring::logicbench {

namespace {

constexpr double kResetRelease = 100e-9;

model::Parameters parameters(const OscillatorSetup& setup, const Timing& timing)
{
    model::Parameters p = model::nominal_parameters();
    p.corner = "logic bench";
    p.bands.clear();
    for (int band = 0; band < 64; ++band) {
        model::BandCurve curve;
        curve.band = band;
        for (int k = 0; k <= 8; ++k) {
            const double vctrl = 0.25 + 0.1 * k;
            double fine = vctrl - p.v_mid;
            if (setup.reach >= 0.0) {
                fine = std::clamp(fine, -setup.reach, setup.reach);
            }
            curve.vctrl.push_back(vctrl);
            curve.frequency.push_back(setup.factor * (setup.band0 + setup.step * band + setup.gain * fine));
        }
        p.bands.push_back(curve);
    }
    p.park_time_constant = setup.park;
    p.reset_width = timing.reset_width;
    p.strobe_delay = timing.divider_strobe;
    p.early_lead = 0.0;
    return p;
}

}  // namespace

ModelPlant::ModelPlant(const OscillatorSetup& setup, const Timing& timing)
    : loop_(std::make_unique<model::Loop>(parameters(setup, timing), 1.0 / kRefPeriod))
{
    model::Delays delays;
    delays.up = timing.up_delay;
    delays.down = timing.down_delay;
    delays.early = timing.early_delay;
    delays.strobe = timing.strobe_delay;
    loop_->set_delays(delays);
    loop_->keep_recording(false);
    if (setup.pinned >= 0.0) {
        loop_->pin_vctrl(setup.pinned);
    } else {
        loop_->set_filter(setup.start, setup.start);
    }
    loop_->set_reset(true);
    loop_->run_until(kResetRelease);
    loop_->set_reset(false);
}

ModelPlant::~ModelPlant() = default;

double ModelPlant::time() const { return loop_->time(); }
void ModelPlant::write(int address, int data) { loop_->write_register(address, data); }
int ModelPlant::read(int address) { return loop_->read_register(address); }
void ModelPlant::set_reset(bool asserted) { loop_->set_reset(asserted); }
void ModelPlant::apply_scale(double scale) { loop_->set_tuning(scale, 0.0); }

int ModelPlant::band() const { return loop_->band(); }
int ModelPlant::m_code() const { return loop_->m_code(); }
bool ModelPlant::pump_en() const { return loop_->pump_enabled(); }
bool ModelPlant::vctrl_hold() const { return loop_->vctrl_hold(); }
bool ModelPlant::lock() const { return loop_->lock(); }
bool ModelPlant::ref_lost() const { return loop_->reference_lost(); }
double ModelPlant::vctrl() const { return loop_->vctrl(); }
bool ModelPlant::up() const { return loop_->up(); }
bool ModelPlant::down() const { return loop_->down(); }

bool ModelPlant::advance(const std::function<bool()>& after_event, double limit)
{
    return loop_->run_until(limit, [&](const model::Loop&) { return after_event(); });
}

void ModelPlant::gap(double from, double until)
{
    loop_->stop_reference(from, until < 0.0 ? model::Loop::never : until);
}

std::unique_ptr<Plant> make_model_plant(const OscillatorSetup& setup, const Timing& timing)
{
    return std::make_unique<ModelPlant>(setup, timing);
}

}  // namespace velring::logicbench
