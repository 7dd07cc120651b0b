// The Verilated tias_logic behind a C interface for ctypes: one call a reference cycle.
#include <cstdint>
#include "Vtias_logic.h"
#include "verilated.h"

struct Lean {
    VerilatedContext ctx;
    Vtias_logic* top;
};

extern "C" {

void* tl_new() {
    Lean* h = new Lean;
    h->top = new Vtias_logic{&h->ctx};
    Vtias_logic* t = h->top;
    t->ref_clk = 0;
    t->rst_n = 1;
    t->fb = 0;
    t->ph_ok = t->lim_hi = t->lim_lo = t->cm_hi = t->cm_lo = 0;
    t->addr = 0;
    t->wdata = 0;
    t->we = 0;
    t->eval();
    // rst_n falls, and one ref pulse in reset: the flops behind the synchronised reset start
    // from it (an event simulator sees their reset fall from X at time 0)
    t->rst_n = 0;
    t->eval();
    t->ref_clk = 1;
    t->eval();
    t->ref_clk = 0;
    t->eval();
    return h;
}

void tl_free(void* p) {
    Lean* h = static_cast<Lean*>(p);
    h->top->final();
    delete h->top;
    delete h;
}

static uint32_t outputs(const Vtias_logic* t) {
    return (uint32_t(t->b) << 10) | (uint32_t(t->mode) << 9) | (uint32_t(t->preset) << 8)
           | (uint32_t(t->pump_en) << 7) | (uint32_t(t->pfd_en) << 6) | (uint32_t(t->trim) << 2)
           | (uint32_t(t->lock) << 1) | uint32_t(t->lol) | (uint32_t(t->rdata) << 16);
}

uint32_t tl_outputs(void* p) { return outputs(static_cast<Lean*>(p)->top); }

// One reference period: ref rises (with rst_n), the feedback rises n_fb times after it,
// ref falls with the flags (bit 0 ph_ok .. bit 4 cm_lo) and the register port set.
// Returns the outputs just before the next edge: bits as tias_tb's outs, rdata << 16.
uint32_t tl_cycle(void* p, int rst_n, int n_fb, int flags, int addr, int wdata, int we) {
    Vtias_logic* t = static_cast<Lean*>(p)->top;
    t->rst_n = rst_n & 1;
    t->fb = 0;
    t->ref_clk = 1;
    t->eval();
    for (int i = 0; i < n_fb; i++) {
        t->fb = 1;
        t->eval();
        t->fb = 0;
        t->eval();
    }
    t->ref_clk = 0;
    t->ph_ok = flags & 1;
    t->lim_hi = (flags >> 1) & 1;
    t->lim_lo = (flags >> 2) & 1;
    t->cm_hi = (flags >> 3) & 1;
    t->cm_lo = (flags >> 4) & 1;
    t->addr = addr & 7;
    t->wdata = wdata & 0xff;
    t->we = we & 1;
    t->eval();
    return outputs(t);
}

}
