#include <cstdint>
#include <memory>

#include "Vmodalyn_logic.h"
#include "verilated.h"

extern "C" {

struct rtl_outputs {
    uint32_t term_code;
    uint32_t term_swap;
    int32_t offset_trim;
    uint32_t cal_en;
    uint32_t phase_offset;
    uint32_t align_load;
    uint32_t preset_rising;
    uint32_t preset_falling;
    uint32_t ctle_trim;
    uint32_t word;
    uint32_t word_valid;
    uint32_t term_enable;
    uint32_t demux_reset;
};

}

namespace {

// time runs in ticks of 125 ps: clk2g rises at tick 0 and falls at tick 2 of every 4, and clk rises
// at tick 1 and falls at tick 9 of every 16, so no edge of one clock meets an edge of the other
constexpr uint64_t TICKS_2G = 4;
constexpr uint64_t TICKS_CLK = 16;
constexpr uint64_t CLK_RISE = 1;
constexpr uint64_t CLK_FALL = 9;

enum class Bus { idle, setup, enable, access, complete };

struct Rtl {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vmodalyn_logic> top;
    uint64_t tick = 0;
    uint64_t clk_cycles = 0;
    uint64_t clk2g_cycles = 0;
    Bus bus = Bus::idle;
    bool pending = false;
    bool write = false;
    uint32_t address = 0;
    uint32_t data = 0;
};

void clear_bus_pins(Vmodalyn_logic &top)
{
    top.apb_psel = 0;
    top.apb_penable = 0;
    top.apb_pwrite = 0;
    top.apb_paddr = 0;
    top.apb_pwdata = 0;
}

// the master samples pready and prdata as they stand before the rising edge
void clk_rise(Rtl &rtl)
{
    Vmodalyn_logic &top = *rtl.top;
    if (rtl.bus == Bus::setup) {
        rtl.bus = Bus::enable;
    } else if (rtl.bus == Bus::access && top.apb_pready) {
        if (!rtl.write) rtl.data = top.apb_prdata;
        rtl.bus = Bus::complete;
    }
    top.clk = 1;
    top.eval();
    rtl.clk_cycles++;
}

void clk_fall(Rtl &rtl)
{
    Vmodalyn_logic &top = *rtl.top;
    top.clk = 0;

    if (rtl.bus == Bus::complete) {
        clear_bus_pins(top);
        rtl.bus = Bus::idle;
    }
    if (rtl.bus == Bus::idle && rtl.pending) {
        rtl.pending = false;
        top.apb_psel = 1;
        top.apb_penable = 0;
        top.apb_pwrite = rtl.write;
        top.apb_paddr = (rtl.address << 2) & 0x3F;
        top.apb_pwdata = rtl.write ? rtl.data : 0;
        rtl.bus = Bus::setup;
    } else if (rtl.bus == Bus::enable) {
        top.apb_penable = 1;
        rtl.bus = Bus::access;
    }
    top.eval();
}

// the divider in reset holds clk2g low, and its reset clears a high clk2g at once
void hold_divider(Vmodalyn_logic &top)
{
    if (top.demux_reset && top.clk2g) {
        top.clk2g = 0;
        top.eval();
    }
}

void advance(Rtl &rtl, uint64_t ticks)
{
    Vmodalyn_logic &top = *rtl.top;
    for (uint64_t n = 0; n < ticks; n++) {
        uint64_t tick = ++rtl.tick;
        uint64_t in_2g = tick % TICKS_2G;
        uint64_t in_clk = tick % TICKS_CLK;

        if (in_clk == CLK_RISE) clk_rise(rtl);
        else if (in_clk == CLK_FALL) clk_fall(rtl);
        hold_divider(top);

        if (in_2g == 0 && !top.demux_reset) {
            top.clk2g = 1;
            top.eval();
            rtl.clk2g_cycles++;
        } else if (in_2g == 2 && top.clk2g) {
            top.clk2g = 0;
            top.eval();
        }
    }
}

bool bus_free(const Rtl &rtl)
{
    return !rtl.pending && (rtl.bus == Bus::idle || rtl.bus == Bus::complete);
}

}

extern "C" {

void *rtl_open(void)
{
    Rtl *rtl = new Rtl;
    rtl->context = std::make_unique<VerilatedContext>();
    rtl->top = std::make_unique<Vmodalyn_logic>(rtl->context.get());
    Vmodalyn_logic &top = *rtl->top;
    top.clk = 0;
    top.clk2g = 0;
    top.rst_n = 0;
    clear_bus_pins(top);
    top.nibble = 0;
    top.term_cmp = 0;
    top.select_rising = 0;
    top.select_falling = 0;
    top.signal_detect = 0;
    top.eval();
    return rtl;
}

void rtl_close(void *handle)
{
    Rtl *rtl = static_cast<Rtl *>(handle);
    rtl->top->final();
    delete rtl;
}

// rst_n low for 4 clk cycles, then 8 cycles for the reset synchronisers to release
void rtl_reset(void *handle)
{
    Rtl &rtl = *static_cast<Rtl *>(handle);
    rtl.bus = Bus::idle;
    rtl.pending = false;
    clear_bus_pins(*rtl.top);
    rtl.top->rst_n = 0;
    rtl.top->eval();
    advance(rtl, 4 * TICKS_CLK);
    rtl.top->rst_n = 1;
    rtl.top->eval();
    advance(rtl, 8 * TICKS_CLK);
}

void rtl_step(void *handle, uint32_t cycles)
{
    advance(*static_cast<Rtl *>(handle), cycles * TICKS_CLK);
}

// whole clk2g cycles, each ending just after a rising edge of clk2g
void rtl_step_2g(void *handle, uint32_t cycles)
{
    advance(*static_cast<Rtl *>(handle), cycles * TICKS_2G);
}

uint64_t rtl_clk_cycles(void *handle)
{
    return static_cast<Rtl *>(handle)->clk_cycles;
}

uint64_t rtl_clk2g_cycles(void *handle)
{
    return static_cast<Rtl *>(handle)->clk2g_cycles;
}

int rtl_bus_read(void *handle, uint32_t address)
{
    Rtl &rtl = *static_cast<Rtl *>(handle);
    if (!bus_free(rtl)) return -1;
    rtl.pending = true;
    rtl.write = false;
    rtl.address = address;
    return 0;
}

int rtl_bus_write(void *handle, uint32_t address, uint32_t value)
{
    Rtl &rtl = *static_cast<Rtl *>(handle);
    if (!bus_free(rtl)) return -1;
    rtl.pending = true;
    rtl.write = true;
    rtl.address = address;
    rtl.data = value;
    return 0;
}

int rtl_bus_busy(void *handle)
{
    return !bus_free(*static_cast<Rtl *>(handle));
}

uint32_t rtl_bus_data(void *handle)
{
    return static_cast<Rtl *>(handle)->data;
}

void rtl_set_inputs(void *handle, uint32_t nibble, uint32_t term_cmp, uint32_t select_rising, uint32_t select_falling,
                    uint32_t signal_detect)
{
    Vmodalyn_logic &top = *static_cast<Rtl *>(handle)->top;
    top.nibble = nibble & 0xF;
    top.term_cmp = term_cmp & 1;
    top.select_rising = select_rising & 7;
    top.select_falling = select_falling & 7;
    top.signal_detect = signal_detect & 1;
}

void rtl_get_outputs(void *handle, rtl_outputs *outputs)
{
    const Vmodalyn_logic &top = *static_cast<Rtl *>(handle)->top;
    outputs->term_code = top.term_code;
    outputs->term_swap = top.term_swap;
    outputs->offset_trim = (top.offset_trim & 0x20) ? int32_t(top.offset_trim) - 64 : int32_t(top.offset_trim);
    outputs->cal_en = top.cal_en;
    outputs->phase_offset = top.phase_offset;
    outputs->align_load = top.align_load;
    outputs->preset_rising = top.preset_rising;
    outputs->preset_falling = top.preset_falling;
    outputs->ctle_trim = top.ctle_trim;
    outputs->word = top.word;
    outputs->word_valid = top.word_valid;
    outputs->term_enable = top.term_enable;
    outputs->demux_reset = top.demux_reset;
}

}
