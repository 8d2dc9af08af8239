#include <cstdint>
#include <cstring>
#include <deque>
#include <vector>

#include "Vkr_top.h"
#include "Vkr_top___024root.h"
#include "verilated.h"

namespace {

const int WORD_SAMPLES = 256;
const int BEAT_SAMPLES = 128;
const int MAX_BITS = 129;
const uint32_t CONTROL = 0x00;
const uint8_t IDLE_CODE = 4;

struct Capture {
    int32_t phi[4];
    int32_t mean, slope, crossings;
};

int64_t sign_extend(uint64_t value, int bits)
{
    uint64_t mask = uint64_t(1) << (bits - 1);
    value &= (uint64_t(1) << bits) - 1;
    return int64_t((value ^ mask) - mask);
}

uint64_t field(const uint32_t *words, int low, int bits)
{
    uint64_t value = 0;
    for (int k = 0; k < bits; ++k) {
        int bit = low + k;
        value |= uint64_t((words[bit >> 5] >> (bit & 31)) & 1) << k;
    }
    return value;
}

}  // namespace

extern "C" {

typedef struct {
    int32_t count;
    int8_t decision[MAX_BITS];
    int32_t phi[4];
    int32_t mean_phase;
    int32_t slope;
    int32_t crossings;
    int32_t alpha[8];
    int32_t s_ave;
    int32_t early_updates;
    int32_t late_updates;
    int32_t bin_updates[8];
    int32_t eye;
    int32_t state;
    int32_t trained;
} krh_word;

struct krh {
    VerilatedContext context;
    Vkr_top *top;
    std::deque<Capture> captures;
    std::deque<krh_word> decided;
    std::vector<krh_word> finished;
    uint32_t control;
};

static void set_beat(krh *h, const uint8_t *codes)
{
    for (int w = 0; w < 12; ++w)
        h->top->din[w] = 0;
    for (int m = 0; m < BEAT_SAMPLES; ++m) {
        uint32_t code = (codes ? codes[m] : IDLE_CODE) & 7;
        for (int b = 0; b < 3; ++b) {
            int bit = 3 * m + b;
            if ((code >> b) & 1)
                h->top->din[bit >> 5] |= 1u << (bit & 31);
        }
    }
}

static void capture_dfe_input(krh *h)
{
    auto *root = h->top->rootp;
    if (!root->kr_top__DOT__phase_valid)
        return;
    Capture c;
    for (int q = 0; q < 4; ++q)
        c.phi[q] = int32_t((root->kr_top__DOT__phase_phi >> (7 * q)) & 127);
    c.mean = root->kr_top__DOT__mean;
    c.slope = int32_t(sign_extend(root->kr_top__DOT__slope, 10));
    c.crossings = root->kr_top__DOT__crossings;
    h->captures.push_back(c);
}

static void collect_outputs(krh *h)
{
    auto *top = h->top;
    auto *root = top->rootp;
    if (top->decision_valid && !h->captures.empty()) {
        Capture c = h->captures.front();
        h->captures.pop_front();
        krh_word w;
        std::memset(&w, 0, sizeof(w));
        w.count = top->decision_count;
        for (int k = 0; k < w.count && k < MAX_BITS; ++k)
            w.decision[k] = field(top->decision.data(), k, 1) ? 1 : -1;
        std::memcpy(w.phi, c.phi, sizeof(w.phi));
        w.mean_phase = c.mean;
        w.slope = c.slope;
        w.crossings = c.crossings;
        h->decided.push_back(w);
    }
    if (root->kr_top__DOT__report_valid && !h->decided.empty()) {
        krh_word w = h->decided.front();
        h->decided.pop_front();
        const uint32_t *alpha = root->kr_top__DOT__report_alpha.data();
        for (int b = 0; b < 8; ++b) {
            w.alpha[b] = int32_t(sign_extend(field(alpha, 18 * b, 18), 18));
            w.bin_updates[b] = int32_t((root->kr_top__DOT__bin_updates >> (6 * b)) & 63);
        }
        w.s_ave = root->kr_top__DOT__report_s_ave;
        w.early_updates = root->kr_top__DOT__early_updates;
        w.late_updates = root->kr_top__DOT__late_updates;
        w.eye = root->kr_top__DOT__report_eye;
        w.state = top->state;
        w.trained = root->kr_top__DOT__trained;
        h->finished.push_back(w);
    }
}

// One 125 MHz period: the rising edge of both clocks, then the beats on the two clk_250 falling edges.
static void cycle(krh *h, const uint8_t *first, const uint8_t *second, int psel, int penable, int pwrite,
                  uint32_t paddr, uint32_t pwdata)
{
    auto *top = h->top;
    capture_dfe_input(h);
    top->clk_250 = 1;
    top->clk_125 = 1;
    top->eval();
    collect_outputs(h);
    top->psel = psel;
    top->penable = penable;
    top->pwrite = pwrite;
    top->paddr = paddr;
    top->pwdata = pwdata;
    set_beat(h, first);
    top->eval();
    top->clk_250 = 0;
    top->eval();
    top->clk_250 = 1;
    top->clk_125 = 0;
    top->eval();
    set_beat(h, second);
    top->eval();
    top->clk_250 = 0;
    top->eval();
}

krh *krh_create(void)
{
    krh *h = new krh();
    h->top = new Vkr_top(&h->context);
    h->control = 0;
    return h;
}

void krh_destroy(krh *h)
{
    if (!h)
        return;
    h->top->final();
    delete h->top;
    delete h;
}

void krh_reset(krh *h)
{
    auto *top = h->top;
    top->rst_n = 0;
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->paddr = 0;
    top->pwdata = 0;
    set_beat(h, nullptr);
    top->clk_250 = 0;
    top->clk_125 = 0;
    top->eval();
    for (int k = 0; k < 3; ++k)
        cycle(h, nullptr, nullptr, 0, 0, 0, 0, 0);
    top->rst_n = 1;
    top->eval();
    for (int k = 0; k < 4; ++k)
        cycle(h, nullptr, nullptr, 0, 0, 0, 0, 0);
    h->captures.clear();
    h->decided.clear();
    h->finished.clear();
    h->control = 0;
}

// The access completes on the rising edge of the next cycle, which the caller runs.
static void apb_start(krh *h, uint32_t addr, uint32_t data, const uint8_t *first, const uint8_t *second)
{
    cycle(h, first, second, 1, 0, 1, addr, data);
}

void krh_write(krh *h, uint32_t addr, uint32_t data)
{
    cycle(h, nullptr, nullptr, 1, 0, 1, addr, data);
    cycle(h, nullptr, nullptr, 1, 1, 1, addr, data);
    cycle(h, nullptr, nullptr, 0, 0, 0, 0, 0);
    if (addr == CONTROL)
        h->control = data;
}

uint32_t krh_read(krh *h, uint32_t addr)
{
    cycle(h, nullptr, nullptr, 1, 0, 0, addr, 0);
    cycle(h, nullptr, nullptr, 1, 1, 0, addr, 0);
    uint32_t data = h->top->prdata;
    cycle(h, nullptr, nullptr, 0, 0, 0, 0, 0);
    return data;
}

// Streams at least two words back to back. Enable is set so that the first word is the first valid one and
// cleared so that the last word is the last valid one, because the APB needs two cycles for each access.
int krh_run(krh *h, const uint8_t *codes, int32_t words, uint32_t control, krh_word *out)
{
    if (words < 2)
        return -1;
    h->finished.clear();
    uint32_t on = control | 1u;
    uint32_t off = control & ~1u;
    apb_start(h, CONTROL, on, nullptr, nullptr);
    cycle(h, nullptr, nullptr, 1, 1, 1, CONTROL, on);
    for (int32_t k = 0; k < words; ++k) {
        const uint8_t *word = codes + size_t(k) * WORD_SAMPLES;
        int psel = 0, penable = 0, pwrite = 0;
        uint32_t data = 0;
        if (k == words - 2) {
            psel = 1;
            pwrite = 1;
            data = off;
        }
        if (k == words - 1) {
            psel = 1;
            penable = 1;
            pwrite = 1;
            data = off;
        }
        cycle(h, word, word + BEAT_SAMPLES, psel, penable, pwrite, CONTROL, data);
    }
    for (int k = 0; k < 8; ++k)
        cycle(h, nullptr, nullptr, 0, 0, 0, 0, 0);
    h->control = off;
    int32_t count = int32_t(h->finished.size());
    if (out)
        std::memcpy(out, h->finished.data(), sizeof(krh_word) * size_t(count));
    return count;
}

int krh_state(krh *h) { return h->top->state; }

}  // extern "C"
