#include "kr_backend.h"

#include <cstdlib>
#include <cstring>
#include <deque>
#include <vector>

namespace {

// TABLES
// A crossing falls in one of four quarter-UI bins, centred on 1/8, 3/8, 5/8 and 7/8 UI
const int32_t BIN_CENTRE[4] = {128, 384, 640, 896};  // 1/1024 UI

// shift of the bin lines of pair m, by bits 2..1 of m, in 1/128 UI
const int32_t LINE_SHIFT[4] = {-12, -4, 4, 12};

// floor(1024 atan((r + 1/2) / 16) / 2 pi), the angle of ratio slice r in 1/1024 UI
const int32_t SLICE_ANGLE[16] = {5, 15, 25, 35, 44, 53, 62, 71, 79, 87, 94, 101, 108, 114, 119, 125};

// tri(p_far) / tri(p_near) in 1/256, indexed by min(f, 64 - f)
const int32_t FAR_RATIO[33] = {
    0, 4, 8, 13, 17, 22, 26, 31, 37, 42, 47, 53, 59, 65, 72, 78, 85,
    93, 100, 108, 116, 125, 134, 144, 154, 164, 175, 187, 199, 212, 226, 240, 256};
const int32_t NEAR_RATIO = 256;

// words from a bin's turn to its update in alpha
const size_t TURN_STAGES = 4;

const int HISTORY = 3;
const int STEPS_PER_SAMPLE = KR_PHASE_STEPS / 2;

int32_t wrap_fine(int32_t value)
{
    int32_t wrapped = value & (KR_FINE_STEPS - 1);
    return wrapped >= KR_FINE_STEPS / 2 ? wrapped - KR_FINE_STEPS : wrapped;
}

int64_t round_shift(int64_t value, int shift)
{
    if (shift <= 0)
        return value;
    return (value + (int64_t(1) << (shift - 1))) >> shift;
}

int64_t floor_div(int64_t value, int64_t divisor)
{
    int64_t quotient = value / divisor;
    if ((value % divisor != 0) && ((value < 0) != (divisor < 0)))
        --quotient;
    return quotient;
}

int32_t clamp(int64_t value, int32_t low, int32_t high)
{
    if (value < low)
        return low;
    if (value > high)
        return high;
    return int32_t(value);
}

inline uint8_t compose(uint8_t later, uint8_t earlier)
{
    // map bit 1: output for previous = +1, bit 0: output for previous = -1
    uint8_t from_plus = (earlier >> 1) & 1;
    uint8_t from_minus = earlier & 1;
    uint8_t out_plus = (later >> (from_plus ? 1 : 0)) & 1;
    uint8_t out_minus = (later >> (from_minus ? 1 : 0)) & 1;
    return uint8_t((out_plus << 1) | out_minus);
}

struct BitPlan {
    int32_t m0;
    int32_t f;
    int32_t index;
    int32_t centre;
};

// One bin's error terms, e d[n-1] summed as 2^14 (2 codes - 7 count) - count alpha + S_AVE ratios / 256
struct BinSums {
    int32_t codes;   // codes of d[n-1] x
    int32_t count;
    int32_t ratios;  // signed, 1/256
};

struct WordTerms {
    BinSums bins[KR_BINS];
    int32_t s_ave;   // after the word
};

struct Turn {
    int32_t bin;
    int64_t value;
};

// A bin's update from its sums, with S_AVE taken to 1/64 of a unit.
int64_t turn_value(const BinSums &sums, int32_t alpha, int32_t s_ave)
{
    int64_t products = int64_t(2 * sums.codes - 7 * sums.count) << KR_COEF_FRAC;
    products -= int64_t(sums.count) * alpha;
    products += int64_t(s_ave >> 8) * sums.ratios;
    return products;
}

}  // namespace

struct kr_state {
    kr_config config;
    int32_t alpha[KR_BINS];
    int32_t s_ave;
    int32_t history[HISTORY];  // x[-3], x[-2], x[-1]
    bool primed;
    bool mean_found;           // the word before found a phase of its own
    int32_t previous_mean;
    int32_t previous_phi3;
    int8_t previous_bit;

    std::deque<WordTerms> queue;
    BinSums accumulator[KR_BINS];
    int32_t turn_s_ave;
    int64_t magnitude_sum;     // of the word before, waiting for S_AVE
    int32_t magnitude_count;
    bool magnitude_valid;
    int64_t difference;        // of the word before that, waiting for S_AVE
    bool difference_valid;
    int32_t update_bin;
    std::deque<Turn> turns;
    int32_t eye_quarter;

    int32_t slow_mean;  // Q.4, 1/1024 UI
    int32_t slow_crossings;
};

static void clear_adaptation(kr_state *state)
{
    state->queue.clear();
    std::memset(state->accumulator, 0, sizeof(state->accumulator));
    state->turns.clear();
    state->magnitude_valid = false;
    state->difference_valid = false;
}

extern "C" {

void kr_config_default(kr_config *config)
{
    if (!config)
        return;
    std::memset(config, 0, sizeof(*config));
    config->mu_shift = 8;
    config->save_shift = 10;
    config->latency = 7;
    config->adapt_position = 16;
    config->freeze = 0;
    config->phase_offset = 0;
    config->min_crossings = 8;
    config->s_ave_init = 4 << KR_COEF_FRAC;
}

static bool config_valid(const kr_config *config)
{
    if (config->mu_shift < 1 || config->mu_shift > 15)
        return false;
    if (config->save_shift < 8 || config->save_shift > 15)
        return false;
    if (config->latency < int32_t(TURN_STAGES) + 1 || config->latency > KR_MAX_LATENCY)
        return false;
    if (config->adapt_position < 1 || config->adapt_position > KR_QUARTER_BITS - 3)
        return false;
    // the register holds 1 to 511, and above 256 no word finds a phase
    if (config->min_crossings < 1 || config->min_crossings > 511)
        return false;
    if (config->s_ave_init < 0 || config->s_ave_init > KR_SAVE_MAX)
        return false;
    for (int bin = 0; bin < KR_BINS; ++bin)
        if (config->alpha_init[bin] < -KR_ALPHA_MAX || config->alpha_init[bin] > KR_ALPHA_MAX)
            return false;
    return true;
}

void kr_reset(kr_state *state)
{
    if (!state)
        return;
    std::memcpy(state->alpha, state->config.alpha_init, sizeof(state->alpha));
    state->s_ave = state->config.s_ave_init;
    for (int k = 0; k < HISTORY; ++k)
        state->history[k] = 1;
    state->primed = false;
    state->mean_found = false;
    state->previous_mean = 0;
    state->previous_phi3 = 0;
    state->previous_bit = 1;
    clear_adaptation(state);
    state->turn_s_ave = 0;
    state->update_bin = 0;
    state->eye_quarter = 0;
    state->slow_mean = 0;
    state->slow_crossings = 0;
}

kr_state *kr_create(const kr_config *config)
{
    kr_config local;
    if (config)
        local = *config;
    else
        kr_config_default(&local);
    if (!config_valid(&local))
        return nullptr;
    kr_state *state = new kr_state();
    state->config = local;
    kr_reset(state);
    return state;
}

void kr_destroy(kr_state *state) { delete state; }

void kr_get_coefficients(const kr_state *state, int32_t *alpha, int32_t *s_ave)
{
    if (!state)
        return;
    if (alpha)
        std::memcpy(alpha, state->alpha, sizeof(state->alpha));
    if (s_ave)
        *s_ave = state->s_ave;
}

void kr_set_coefficients(kr_state *state, const int32_t *alpha, int32_t s_ave)
{
    if (!state)
        return;
    if (alpha)
        for (int bin = 0; bin < KR_BINS; ++bin)
            state->alpha[bin] = clamp(alpha[bin], -KR_ALPHA_MAX, KR_ALPHA_MAX);
    state->s_ave = clamp(s_ave, 0, KR_SAVE_MAX);
    clear_adaptation(state);
}

void kr_set_freeze(kr_state *state, int32_t freeze)
{
    if (state)
        state->config.freeze = freeze ? 1 : 0;
}

void kr_set_phase_offset(kr_state *state, int32_t offset)
{
    if (state)
        state->config.phase_offset = offset;
}

int32_t kr_crossing_bin(int32_t a, int32_t b, int32_t m)
{
    if ((a > 0) == (b > 0))
        return -1;

    // tau = 64 A / (A + B) in 1/128 UI is compared with bin lines that move by d from pair to pair,
    // so that a clean crossing between two bin centres is shared between both bins.
    int32_t magnitude_a = std::abs(a), magnitude_b = std::abs(b);
    int32_t d = LINE_SHIFT[(m >> 1) & 3];
    auto at_or_after = [&](int32_t line) { return 64 * magnitude_a >= line * (magnitude_a + magnitude_b); };
    int32_t early = 2 * (m & 1);
    if (!at_or_after(d))
        return (early + 3) & 3;
    if (at_or_after(64 + d))
        return (early + 2) & 3;
    return at_or_after(32 + d) ? early + 1 : early;
}

int32_t kr_bin_angle(const int32_t *counts)
{
    // phasor of the four bins, turned by 1/8 UI so that bins 0 and 1 lie on the axes
    int32_t u = counts[0] - counts[2], v = counts[1] - counts[3];
    int32_t magnitude_u = std::abs(u), magnitude_v = std::abs(v);
    bool swap = magnitude_v > magnitude_u;
    int32_t larger = swap ? magnitude_v : magnitude_u, smaller = swap ? magnitude_u : magnitude_v;
    if (larger == 0)
        return -1;

    // The ratio is placed in one of 16 equal slices. Every angle stands for the middle of its
    // 1/1024 UI step, so each reflection of the octant is a bit inversion.
    int32_t slice = 0;
    for (int32_t i = 1; i < 16; ++i)
        slice += 16 * smaller >= i * larger ? 1 : 0;
    int32_t angle = SLICE_ANGLE[slice];
    if (swap)
        angle = 255 - angle;
    if (u < 0)
        angle = 511 - angle;
    if (v < 0)
        angle = 1023 - angle;
    return (angle + BIN_CENTRE[0]) & (KR_FINE_STEPS - 1);
}

void kr_resolve_serial(const int8_t *d_plus, const int8_t *d_minus, int32_t count, int32_t carry, int8_t *d)
{
    int8_t previous = carry > 0 ? 1 : -1;
    for (int32_t n = 0; n < count; ++n) {
        previous = previous > 0 ? d_plus[n] : d_minus[n];
        d[n] = previous;
    }
}

void kr_resolve_prefix(const int8_t *d_plus, const int8_t *d_minus, int32_t count, int32_t carry, int8_t *d)
{
    std::vector<uint8_t> maps(count), next(count);
    for (int32_t n = 0; n < count; ++n)
        maps[n] = uint8_t(((d_plus[n] > 0) << 1) | (d_minus[n] > 0));

    // Kogge-Stone scan, ceil(log2(count)) levels
    for (int32_t stride = 1; stride < count; stride <<= 1) {
        for (int32_t n = 0; n < count; ++n)
            next[n] = n >= stride ? compose(maps[n], maps[n - stride]) : maps[n];
        maps.swap(next);
    }

    int shift = carry > 0 ? 1 : 0;
    for (int32_t n = 0; n < count; ++n)
        d[n] = ((maps[n] >> shift) & 1) ? 1 : -1;
}

int kr_process_word(kr_state *state, const int32_t *x, kr_word_out *out)
{
    if (!state || !x || !out)
        return KR_ERR_NULL;
    for (int m = 0; m < KR_WORD_SAMPLES; ++m)
        if (x[m] < -7 || x[m] > 7 || (x[m] & 1) == 0)
            return KR_ERR_SAMPLE;

    const kr_config &config = state->config;
    std::memset(out, 0, sizeof(*out));

    int32_t samples[HISTORY + KR_WORD_SAMPLES];
    std::memcpy(samples, state->history, sizeof(state->history));
    std::memcpy(samples + HISTORY, x, KR_WORD_SAMPLES * sizeof(int32_t));
    auto sample = [&](int32_t m) { return samples[m + HISTORY]; };

    // STEP 1 CROSSINGS
    // Each crossing is counted in one of four quarter-UI bins, and the word's phase is the angle of
    // the bins' phasor, so no crossing is unwrapped about a prediction.
    int32_t counts[4] = {0, 0, 0, 0};
    for (int32_t m = state->primed ? -1 : 0; m < KR_WORD_SAMPLES - 1; ++m) {
        int32_t bin = kr_crossing_bin(sample(m), sample(m + 1), m);
        if (bin >= 0)
            ++counts[bin];
    }
    int32_t crossings = counts[0] + counts[1] + counts[2] + counts[3];

    // STEP 2 PHASE
    int32_t mean, slope;
    int32_t angle = kr_bin_angle(counts);
    bool found = crossings >= config.min_crossings && angle >= 0;
    if (found) {
        mean = angle;
        slope = state->mean_found ? wrap_fine(mean - state->previous_mean) : 0;
    } else {
        mean = state->previous_mean;
        slope = 0;
    }

    int32_t phi[KR_QUARTERS];
    for (int q = 0; q < KR_QUARTERS; ++q) {
        int64_t fine = int64_t(mean) + config.phase_offset + round_shift(int64_t(slope) * (2 * q - 3), 3);
        phi[q] = int32_t(round_shift(fine, 3)) & (KR_PHASE_STEPS - 1);
    }

    // STEP 5 SLIP, bit plan per quarter
    BitPlan plan[KR_MAX_BITS + 2];
    int32_t count = 0;
    int32_t slip = 0;
    int32_t previous_phi = state->primed ? state->previous_phi3 : phi[0];
    for (int q = 0; q < KR_QUARTERS; ++q) {
        int32_t step = phi[q] - previous_phi;
        int32_t first = 32 * q - 1;
        if (step < -KR_PHASE_STEPS / 2) {
            ++first;  // forward wrap, the first bit repeats the previous quarter's last
            ++slip;
        } else if (step >= KR_PHASE_STEPS / 2) {
            --first;  // backward wrap, one bit would be skipped
            --slip;
        }
        previous_phi = phi[q];
        int32_t f = ((phi[q] - 1) & (STEPS_PER_SAMPLE - 1)) + 1;
        for (int32_t n = first; n <= 32 * q + 30; ++n) {
            int32_t centre = phi[q] + KR_PHASE_STEPS / 2 + KR_PHASE_STEPS * n;
            BitPlan &bit = plan[count++];
            bit.centre = centre;
            bit.m0 = int32_t(floor_div(centre - 1, STEPS_PER_SAMPLE));
            bit.f = f;
            bit.index = n;
        }
    }
    if (count < KR_WORD_BITS - 1 || count > KR_MAX_BITS)
        std::abort();

    // STEP 3 DECISION
    int8_t d_plus[KR_MAX_BITS], d_minus[KR_MAX_BITS];
    for (int32_t k = 0; k < count; ++k) {
        const BitPlan &bit = plan[k];
        int32_t early_bin = (STEPS_PER_SAMPLE - bit.f) >> 4;
        int64_t u = int64_t(STEPS_PER_SAMPLE - bit.f) * sample(bit.m0) + int64_t(bit.f) * sample(bit.m0 + 1);
        int64_t level = int64_t(STEPS_PER_SAMPLE - bit.f) * state->alpha[early_bin] +
                        int64_t(bit.f) * state->alpha[early_bin + 4];
        int64_t u_fine = u << KR_COEF_FRAC;
        d_plus[k] = (u_fine - level) >= 0 ? 1 : -1;
        // d- is read from d+'s table mirrored, so a sample exactly at -A decides -1
        d_minus[k] = (u_fine + level) > 0 ? 1 : -1;
        out->u[k] = int32_t(u_fine);
        out->a[k] = int32_t(level);
        out->centre[k] = bit.centre;
        out->bin[k] = int8_t(early_bin);
    }

    // STEP 4 RESOLUTION
    int8_t decision[KR_MAX_BITS];
    kr_resolve_prefix(d_plus, d_minus, count, state->previous_bit, decision);

    // STEP 6 DESIRED WAVEFORM
    int64_t magnitude_sum = 0;
    for (int32_t k = 0; k < count; ++k) {
        const BitPlan &bit = plan[k];
        int32_t near = bit.f >= 32 ? sample(bit.m0 + 1) : sample(bit.m0);
        magnitude_sum += std::abs(near);
    }

    // STEP 7 ADAPTATION
    // One bit a quarter adapts. Its neighbours are always in the same quarter, so nothing is carried
    // into the next word. Each term is kept as its sample code, its count and its reference ratio, and
    // the bin's update forms the products once.
    WordTerms word_terms = {};
    int32_t early_updates = 0, late_updates = 0, eye_count = 0;
    for (int32_t k = 1; k + 1 < count; ++k) {
        const BitPlan &bit = plan[k];
        if ((bit.index & (KR_QUARTER_BITS - 1)) != config.adapt_position)
            continue;
        int32_t early_bin = (STEPS_PER_SAMPLE - bit.f) >> 4;
        int32_t late_bin = early_bin + 4;
        int8_t previous = decision[k - 1];
        int8_t current = decision[k];
        int32_t ratio_far = FAR_RATIO[bit.f < 32 ? bit.f : 64 - bit.f];
        int32_t ratio_early = bit.f >= 32 ? ratio_far : NEAR_RATIO;
        int32_t ratio_late = bit.f >= 32 ? NEAR_RATIO : ratio_far;
        int32_t x0 = sample(bit.m0), x1 = sample(bit.m0 + 1);

        if (current != previous) {
            BinSums &sums = word_terms.bins[early_bin];
            sums.codes += (previous * x0 + 7) / 2;
            ++sums.count;
            sums.ratios += ratio_early;
            ++out->bin_updates[early_bin];
            ++early_updates;
        }
        if (decision[k + 1] != current) {
            BinSums &sums = word_terms.bins[late_bin];
            sums.codes += (previous * x1 + 7) / 2;
            ++sums.count;
            sums.ratios += current == previous ? -ratio_late : ratio_late;
            ++out->bin_updates[late_bin];
            ++late_updates;
        }

        // eye measure on one quarter a word, |u - d[n-1] A| < S_AVE/4 with weights in 1/4 sample and alpha
        // in 1/16 unit
        if ((bit.index >> 5) != state->eye_quarter)
            continue;
        int32_t weight = (bit.f + 8) >> 4;
        int64_t u = (4 - weight) * x0 + weight * x1;
        int64_t level = (4 - weight) * int64_t(state->alpha[early_bin] >> 10) +
                        weight * int64_t(state->alpha[late_bin] >> 10);
        int64_t distance = (u << 4) - previous * level;
        if (std::abs(distance) < (state->s_ave >> 10))
            ++eye_count;
    }

    // One bin a word takes its turn: its sums become an update, which reaches alpha four words later.
    int32_t update_bin = -1;
    if (!config.freeze) {
        // S_AVE takes each word's magnitude sum in two steps, at the next two words
        int32_t s_ave_before = state->s_ave;
        if (state->difference_valid)
            state->s_ave = clamp(state->s_ave + floor_div(state->difference, int64_t(1) << config.save_shift), 0,
                                 KR_SAVE_MAX);
        state->difference_valid = state->magnitude_valid;
        if (state->magnitude_valid)
            state->difference = (state->magnitude_sum << KR_COEF_FRAC) -
                                int64_t(state->magnitude_count) * s_ave_before +
                                (int64_t(1) << (config.save_shift - 1));
        state->magnitude_sum = magnitude_sum;
        state->magnitude_count = count;
        state->magnitude_valid = true;

        if (state->turns.size() == TURN_STAGES) {
            const Turn &turn = state->turns.front();
            state->alpha[turn.bin] = clamp(state->alpha[turn.bin] + round_shift(turn.value, config.mu_shift),
                                           -KR_ALPHA_MAX, KR_ALPHA_MAX);
            update_bin = turn.bin;
            state->turns.pop_front();
        }

        word_terms.s_ave = state->s_ave;
        state->queue.push_back(word_terms);
        if (int32_t(state->queue.size()) >= config.latency - int32_t(TURN_STAGES)) {
            const WordTerms &ready = state->queue.front();
            for (int bin = 0; bin < KR_BINS; ++bin) {
                state->accumulator[bin].codes += ready.bins[bin].codes;
                state->accumulator[bin].count += ready.bins[bin].count;
                state->accumulator[bin].ratios += ready.bins[bin].ratios;
            }
            state->turn_s_ave = ready.s_ave;
            state->queue.pop_front();
        }

        int32_t bin = state->update_bin;
        state->turns.push_back({bin, turn_value(state->accumulator[bin], state->alpha[bin], state->turn_s_ave)});
        state->accumulator[bin] = BinSums{};
        state->update_bin = (bin + 1) & (KR_BINS - 1);
    } else {
        clear_adaptation(state);
    }

    state->eye_quarter = (state->eye_quarter + 1) & (KR_QUARTERS - 1);

    // SLOW AVERAGES
    int32_t slow_step = ((mean << 4) - state->slow_mean) & 16383;
    slow_step = slow_step >= 8192 ? slow_step - 16384 : slow_step;
    state->slow_mean = (state->slow_mean + int32_t(floor_div(slow_step, 16))) & 16383;
    state->slow_crossings += int32_t(floor_div(int64_t(crossings) * 16 - state->slow_crossings, 16));

    // WORD STATE
    std::memcpy(state->history, x + KR_WORD_SAMPLES - HISTORY, sizeof(state->history));
    state->previous_mean = mean;
    state->mean_found = found;
    state->previous_phi3 = phi[KR_QUARTERS - 1];
    state->previous_bit = decision[count - 1];
    state->primed = true;

    out->count = count;
    std::memcpy(out->decision, decision, size_t(count));
    std::memcpy(out->phi, phi, sizeof(phi));
    out->mean_phase = mean;
    out->slope = slope;
    out->slip = slip;
    out->crossings = crossings;
    out->early_updates = early_updates;
    out->late_updates = late_updates;
    out->eye_count = eye_count;
    out->update_bin = update_bin;
    std::memcpy(out->alpha, state->alpha, sizeof(state->alpha));
    out->s_ave = state->s_ave;
    out->slow_phase = ((state->slow_mean + 8) >> 4) & (KR_FINE_STEPS - 1);
    out->slow_crossings = state->slow_crossings;
    return KR_OK;
}

}  // extern "C"
