#include "kr_backend.h"

#include <cstdlib>
#include <cstring>
#include <deque>
#include <vector>

namespace {

// TABLES
// Quarter-wave sine, amplitude 511, 32 steps a quarter UI.
const int32_t SINE_QUARTER[33] = {
    0, 25, 50, 75, 100, 124, 148, 172, 196, 218, 241, 263, 284, 304, 324, 343, 361,
    379, 395, 410, 425, 438, 451, 462, 472, 481, 489, 496, 501, 505, 509, 510, 511};

// atan(2^-k) in 1/65536 UI
const int32_t CORDIC_ATAN[14] = {8192, 4836, 2555, 1297, 651, 326, 163, 81, 41, 20, 10, 5, 3, 1};
const int CORDIC_STEPS = 14;
const int CORDIC_PRESCALE = 12;

// round(64 a / (a + b)) for |x| of 1, 3, 5, 7 on each side
const int32_t TAU[4][4] = {{32, 16, 11, 8}, {48, 32, 24, 19}, {53, 40, 32, 27}, {56, 45, 37, 32}};

// tri(p_far) / tri(p_near) in 1/1024, indexed by min(f, 64 - f)
const int32_t TRI_RATIO[33] = {
    0, 16, 33, 50, 68, 87, 106, 126, 146, 168, 190, 213, 236, 261, 287, 313, 341,
    370, 401, 432, 465, 500, 536, 574, 614, 656, 701, 747, 796, 848, 904, 962, 1024};

const int HISTORY = 3;
const int STEPS_PER_SAMPLE = KR_PHASE_STEPS / 2;

int32_t sine_steps(int32_t phase)
{
    phase &= KR_PHASE_STEPS - 1;
    int32_t quadrant = phase >> 5;
    int32_t index = phase & 31;
    switch (quadrant) {
    case 0: return SINE_QUARTER[index];
    case 1: return SINE_QUARTER[32 - index];
    case 2: return -SINE_QUARTER[index];
    default: return -SINE_QUARTER[32 - index];
    }
}

int32_t cosine_steps(int32_t phase) { return sine_steps(phase + KR_PHASE_STEPS / 4); }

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

}  // namespace

struct kr_state {
    kr_config config;
    int32_t alpha[KR_BINS];
    int32_t s_ave;
    int32_t history[HISTORY];  // x[-3], x[-2], x[-1]
    bool primed;
    int32_t previous_mean;
    int32_t previous_phi3;
    int8_t previous_bit;

    bool pending_valid;  // late update of the previous word's last bit
    int8_t pending_decision;
    int32_t pending_bin;
    int64_t pending_term;

    std::deque<std::vector<int64_t>> queue;

    int64_t slow_x;
    int64_t slow_y;
    int32_t slow_crossings;
};

extern "C" {

void kr_config_default(kr_config *config)
{
    if (!config)
        return;
    std::memset(config, 0, sizeof(*config));
    config->mu_shift = 8;
    config->save_shift = 10;
    config->latency = 2;
    config->update_stride = 4;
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
    if (config->latency < 1 || config->latency > KR_MAX_LATENCY)
        return false;
    if (config->update_stride < 1 || config->update_stride > 32 ||
        (config->update_stride & (config->update_stride - 1)) != 0)
        return false;
    if (config->min_crossings < 1 || config->min_crossings > 256)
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
    state->previous_mean = 0;
    state->previous_phi3 = 0;
    state->previous_bit = 1;
    state->pending_valid = false;
    state->pending_decision = 1;
    state->pending_bin = 0;
    state->pending_term = 0;
    state->queue.clear();
    state->slow_x = 0;
    state->slow_y = 0;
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
    state->queue.clear();
    state->pending_valid = false;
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

int32_t kr_crossing_tau(int32_t a, int32_t b)
{
    int32_t magnitude_a = std::abs(a), magnitude_b = std::abs(b);
    return TAU[(magnitude_a - 1) >> 1][(magnitude_b - 1) >> 1];
}

int32_t kr_atan2(int64_t y, int64_t x)
{
    // CORDIC vectoring, result in 1/65536 UI
    int64_t angle = 0;
    if (x < 0) {
        x = -x;
        y = -y;
        angle = 32768;
    }
    x <<= CORDIC_PRESCALE;
    y <<= CORDIC_PRESCALE;
    for (int k = 0; k < CORDIC_STEPS; ++k) {
        int64_t x_next, y_next;
        if (y >= 0) {
            x_next = x + (y >> k);
            y_next = y - (x >> k);
            angle += CORDIC_ATAN[k];
        } else {
            x_next = x - (y >> k);
            y_next = y + (x >> k);
            angle -= CORDIC_ATAN[k];
        }
        x = x_next;
        y = y_next;
    }
    return int32_t(angle & 65535);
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
    int64_t sum_cos = 0, sum_sin = 0;
    int32_t crossings = 0;
    for (int32_t m = state->primed ? -1 : 0; m < KR_WORD_SAMPLES - 1; ++m) {
        int32_t a = sample(m), b = sample(m + 1);
        if ((a > 0) == (b > 0))
            continue;
        int32_t phase = (STEPS_PER_SAMPLE * m + kr_crossing_tau(a, b)) & (KR_PHASE_STEPS - 1);
        sum_cos += cosine_steps(phase);
        sum_sin += sine_steps(phase);
        ++crossings;
    }

    // STEP 2 PHASE
    int32_t mean, slope;
    if (crossings >= config.min_crossings && (sum_cos != 0 || sum_sin != 0)) {
        mean = int32_t(round_shift(kr_atan2(sum_sin, sum_cos), 6)) & (KR_FINE_STEPS - 1);
        slope = state->primed ? wrap_fine(mean - state->previous_mean) : 0;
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
        d_minus[k] = (u_fine + level) >= 0 ? 1 : -1;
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
    std::vector<int64_t> accumulator(KR_BINS, 0);
    int32_t early_updates = 0, late_updates = 0;
    if (state->pending_valid && decision[0] != state->pending_decision) {
        accumulator[state->pending_bin] += state->pending_term;
        ++late_updates;
    }
    state->pending_valid = false;

    int32_t stride_mask = config.update_stride - 1;
    for (int32_t k = 0; k < count; ++k) {
        const BitPlan &bit = plan[k];
        int32_t early_bin = (STEPS_PER_SAMPLE - bit.f) >> 4;
        int32_t late_bin = early_bin + 4;
        int8_t previous = k > 0 ? decision[k - 1] : state->previous_bit;
        int8_t current = decision[k];
        bool candidate = (bit.index & stride_mask) == 0;
        int64_t reference_near = state->s_ave;
        int64_t reference_far =
            round_shift(int64_t(state->s_ave) * TRI_RATIO[bit.f < 32 ? bit.f : 64 - bit.f], 10);
        int64_t reference_early = bit.f >= 32 ? reference_far : reference_near;
        int64_t reference_late = bit.f >= 32 ? reference_near : reference_far;

        if (candidate && current != previous) {
            int64_t error = ((int64_t(sample(bit.m0)) << KR_COEF_FRAC) - previous * int64_t(state->alpha[early_bin])) -
                            current * reference_early;
            accumulator[early_bin] += error * previous;
            ++early_updates;
        }

        int64_t late_error = ((int64_t(sample(bit.m0 + 1)) << KR_COEF_FRAC) -
                              previous * int64_t(state->alpha[late_bin])) -
                             current * reference_late;
        if (!candidate)
            continue;
        if (k == count - 1) {
            state->pending_valid = true;
            state->pending_decision = current;
            state->pending_bin = late_bin;
            state->pending_term = late_error * previous;
        } else if (decision[k + 1] != current) {
            accumulator[late_bin] += late_error * previous;
            ++late_updates;
        }
    }

    if (!config.freeze) {
        int64_t target = magnitude_sum << KR_COEF_FRAC;
        int64_t s_ave = state->s_ave + floor_div(target - int64_t(count) * state->s_ave +
                                                     (int64_t(1) << (config.save_shift - 1)),
                                                 int64_t(1) << config.save_shift);
        state->s_ave = clamp(s_ave, 0, KR_SAVE_MAX);

        state->queue.push_back(accumulator);
        while (int32_t(state->queue.size()) >= config.latency) {
            const std::vector<int64_t> &ready = state->queue.front();
            for (int bin = 0; bin < KR_BINS; ++bin)
                state->alpha[bin] =
                    clamp(state->alpha[bin] + round_shift(ready[bin], config.mu_shift), -KR_ALPHA_MAX, KR_ALPHA_MAX);
            state->queue.pop_front();
        }
    } else {
        state->queue.clear();
        state->pending_valid = false;
    }

    // SLOW AVERAGES
    state->slow_x += floor_div(sum_cos * 16 - state->slow_x, 16);
    state->slow_y += floor_div(sum_sin * 16 - state->slow_y, 16);
    state->slow_crossings += int32_t(floor_div(int64_t(crossings) * 16 - state->slow_crossings, 16));

    // WORD STATE
    std::memcpy(state->history, x + KR_WORD_SAMPLES - HISTORY, sizeof(state->history));
    state->previous_mean = mean;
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
    std::memcpy(out->alpha, state->alpha, sizeof(state->alpha));
    out->s_ave = state->s_ave;
    out->slow_phase =
        (state->slow_x || state->slow_y) ? int32_t(round_shift(kr_atan2(state->slow_y, state->slow_x), 6)) & 1023 : 0;
    out->slow_crossings = state->slow_crossings;
    return KR_OK;
}

}  // extern "C"
