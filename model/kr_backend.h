#ifndef KR_BACKEND_H
#define KR_BACKEND_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* FORMATS
 * x          odd integer -7..7, units of 25 mV (x = 2c - 7)
 * phase      unsigned, 1/128 UI (KR_PHASE_STEPS a UI), crossings and PHI
 * fine phase 1/1024 UI, word mean, slope, offset register
 * alpha      signed Q.14 in x units, 18 bits used, saturated at +-(2^17 - 1)
 * s_ave      unsigned Q.14 in x units, 17 bits used
 * u, A       signed Q.20 in x units, exact products of the interpolation
 * centre     signed, 1/128 UI from sample 0 of the word
 */

#define KR_WORD_SAMPLES 256
#define KR_WORD_BITS 128
#define KR_MAX_BITS 129
#define KR_QUARTERS 4
#define KR_BINS 8
#define KR_PHASE_STEPS 128
#define KR_FINE_STEPS 1024
#define KR_COEF_FRAC 14
#define KR_EYE_FRAC 20
#define KR_ALPHA_MAX ((1 << 17) - 1)
#define KR_SAVE_MAX ((1 << 17) - 1)
#define KR_MAX_LATENCY 8
#define KR_QUARTER_BITS 32

enum {
    KR_OK = 0,
    KR_ERR_NULL = -1,
    KR_ERR_SAMPLE = -2,
    KR_ERR_CONFIG = -3
};

typedef struct {
    int32_t mu_shift;            /* 1..15, mu = 2^-mu_shift */
    int32_t save_shift;          /* 8..15, S_AVE gain 2^-save_shift a bit */
    int32_t latency;             /* L, words from accumulation to use, 1..8 */
    int32_t adapt_position;      /* bits n = 32q + adapt_position adapt, 1..29 */
    int32_t freeze;              /* nonzero holds alpha and S_AVE */
    int32_t phase_offset;        /* signed, 1/1024 UI, added to the word mean */
    int32_t min_crossings;       /* fewer crossings hold the previous mean */
    int32_t alpha_init[KR_BINS]; /* Q.14 */
    int32_t s_ave_init;          /* Q.14 */
} kr_config;

typedef struct {
    int32_t count;                  /* decided bits, 127..129 */
    int8_t decision[KR_MAX_BITS];   /* +1 or -1 */
    int32_t u[KR_MAX_BITS];         /* Q.20 */
    int32_t a[KR_MAX_BITS];         /* Q.20, DFE level A of the bit */
    int32_t centre[KR_MAX_BITS];    /* 1/128 UI */
    int8_t bin[KR_MAX_BITS];        /* early bin i, late bin is i + 4 */
    int32_t phi[KR_QUARTERS];       /* 1/128 UI */
    int32_t mean_phase;             /* 1/1024 UI */
    int32_t slope;                  /* 1/1024 UI a word, signed */
    int32_t slip;                   /* +1 for a dropped bit, -1 for an added one */
    int32_t crossings;
    int32_t early_updates;
    int32_t late_updates;
    int32_t alpha[KR_BINS];         /* Q.14, after this word's update */
    int32_t s_ave;                  /* Q.14, after this word's update */
    int32_t slow_phase;             /* 1/1024 UI, register only */
    int32_t slow_crossings;         /* Q.4 crossings a word, register only */
    int32_t eye_count;              /* adapting bits with |u - d[n-1] A| under S_AVE/4 */
    int32_t bin_updates[KR_BINS];   /* updates of each bin taken from this word */
    int32_t update_bin;             /* bin whose update reached alpha after this word, -1 for none */
} kr_word_out;

typedef struct kr_state kr_state;

void kr_config_default(kr_config *config);
kr_state *kr_create(const kr_config *config);
void kr_destroy(kr_state *state);
void kr_reset(kr_state *state);
int kr_process_word(kr_state *state, const int32_t *x, kr_word_out *out);
void kr_get_coefficients(const kr_state *state, int32_t *alpha, int32_t *s_ave);
void kr_set_coefficients(kr_state *state, const int32_t *alpha, int32_t s_ave);
void kr_set_freeze(kr_state *state, int32_t freeze);
void kr_set_phase_offset(kr_state *state, int32_t offset);

/* resolution kernels, exported for the testbench */
void kr_resolve_prefix(const int8_t *d_plus, const int8_t *d_minus, int32_t count, int32_t carry, int8_t *d);
void kr_resolve_serial(const int8_t *d_plus, const int8_t *d_minus, int32_t count, int32_t carry, int8_t *d);
int32_t kr_crossing_bin(int32_t a, int32_t b, int32_t m);  /* bin 0..3 of pair m, -1 without a crossing */
int32_t kr_bin_angle(const int32_t *counts);                /* 1/1024 UI, -1 for a zero phasor */

#ifdef __cplusplus
}
#endif

#endif
