#pragma once

#include <cstdint>
#include <memory>

namespace velring::model {

// the Verilated velring_ctrl; every setter evaluates the model at once
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    void reset(bool asserted);
    void reference(bool level);
    void feedback(bool level);
    void strobe(bool level);
    void early(bool level);
    void detector(bool up, bool down);
    void bus(bool select, bool enable, bool write, int address, int data);

    int band() const;
    int m_code() const;
    bool pump_enabled() const;
    bool vctrl_hold() const;
    bool lock() const;
    bool reference_lost() const;
    int read_data() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace velring::model
