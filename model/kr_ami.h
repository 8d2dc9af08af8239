#ifndef KR_AMI_H
#define KR_AMI_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* IBIS-AMI ENTRY POINTS */
long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg);
long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory);
long AMI_Close(void *AMI_memory);

/* LONG RUNS
 * A PRBS7 stream is built from the pulse that AMI_Init formed from the channel impulse and the front
 * end, so a 240 us run needs no waveform from the caller. Per-word results go to caller arrays.
 */
typedef struct {
    int32_t words;
    double ppm;                   /* positive makes the sampling clock fast */
    double sj_uipp;
    double sj_freq_hz;
    double start_ui;              /* sample 0 after the pulse's transition crossing */
    double amplitude_v;           /* driver step, open circuit, each polarity */
    uint64_t seed;
    int32_t mu_shift;
    int32_t preset;               /* nonzero loads alpha_mv and s_ave_mv */
    double alpha_mv[8];
    double s_ave_mv;
    int32_t phase_offset;         /* decision phase register, 1/1024 UI */
} kr_run_config;

typedef struct {
    double *alpha_mv;             /* words x 8, after each word */
    double *s_ave_mv;             /* words */
    int32_t *bits;                /* decided bits a word */
    int32_t *errors;              /* decided bits against the bits sent */
    double *p_wrong;              /* sum over the word of each decision's error probability */
    double *phase_error_ui;       /* worst |decision phase - bit centre| in the word */
} kr_run_result;

int kr_ami_run(void *handle, const kr_run_config *config, kr_run_result *result);
int32_t kr_ami_pulse(void *handle, double *pulse, int32_t capacity);
int32_t kr_ami_pulse_start(void *handle);  /* points from the impulse's start to the pulse's first */
/* one comparator's pulse on the same points, after its ladder filter */
int32_t kr_ami_level_pulse(void *handle, int32_t adc, int32_t level, double *pulse, int32_t capacity);
int32_t kr_ami_samples_per_ui(void *handle);

#ifdef __cplusplus
}
#endif

#endif
