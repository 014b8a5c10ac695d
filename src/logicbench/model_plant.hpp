#pragma once

#include "plant.hpp"

#include <memory>

namespace velring::model {
class Loop;
}

namespace velring::logicbench {

// the loop model with the plan's nominal pump, filter and detector, and the case's band table
class ModelPlant : public Plant {
public:
    ModelPlant(const OscillatorSetup& setup, const Timing& timing);
    ~ModelPlant() override;

    double time() const override;
    void write(int address, int data) override;
    int read(int address) override;
    void set_reset(bool asserted) override;

    int band() const override;
    int m_code() const override;
    bool pump_en() const override;
    bool vctrl_hold() const override;
    bool lock() const override;
    bool ref_lost() const override;
    double vctrl() const override;
    bool up() const override;
    bool down() const override;

protected:
    void apply_scale(double scale) override;
    bool advance(const std::function<bool()>& after_event, double limit) override;
    void gap(double from, double until) override;

private:
    std::unique_ptr<model::Loop> loop_;
};

std::unique_ptr<Plant> make_model_plant(const OscillatorSetup& setup, const Timing& timing);

}  // namespace velring::logicbench
