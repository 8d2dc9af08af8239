#include "kr_ami.h"
#include "kr_backend.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

using Complex = std::complex<double>;

const double UNIT_MV = 25.0;
const int ADCS = 4;
const int LEVELS = 7;
const int CENTRE = 3;
const int STEPS_PER_SAMPLE = KR_PHASE_STEPS / 2;

// The decision-point wave is delayed by a little more than a word, because a bit is decided only
// once the last sample of its word has arrived.
const double OUTPUT_DELAY_UI = 136.0;

// A sample's instant can fall before the start of the call that completes it, by its jitter and
// the straight-line interpolation's second point, so this much of the earlier wave is kept.
const int HISTORY_UI = 8;

// PARAMETER TREE
struct Parameters {
    std::map<std::string, std::vector<std::string>> leaves;
    std::string error;

    bool has(const std::string &name) const { return leaves.count(name) != 0; }

    std::vector<double> numbers(const std::string &name, size_t count)
    {
        std::vector<double> values;
        auto found = leaves.find(name);
        if (found == leaves.end()) {
            error += "missing parameter " + name + "; ";
            return std::vector<double>(count, 0.0);
        }
        for (const std::string &text : found->second) {
            char *end = nullptr;
            double value = std::strtod(text.c_str(), &end);
            if (end == text.c_str() || *end != '\0' || !std::isfinite(value)) {
                error += "parameter " + name + " has a value that is not a number; ";
                return std::vector<double>(count, 0.0);
            }
            values.push_back(value);
        }
        if (count && values.size() != count) {
            error += "parameter " + name + " needs " + std::to_string(count) + " values; ";
            return std::vector<double>(count, 0.0);
        }
        return values;
    }

    double number(const std::string &name) { return numbers(name, 1)[0]; }
};

void tokenise(const std::string &text, std::vector<std::string> &tokens)
{
    size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            tokens.emplace_back(1, c);
            ++i;
        } else if (c == '"') {
            size_t end = text.find('"', i + 1);
            if (end == std::string::npos)
                end = text.size();
            tokens.push_back("\"" + text.substr(i + 1, end - i - 1));
            i = end + 1;
        } else {
            size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
                   text[end] != ')')
                ++end;
            tokens.push_back(text.substr(i, end - i));
            i = end;
        }
    }
}

// A quoted value holding several numbers counts as that list of numbers.
bool parse_branch(const std::vector<std::string> &tokens, size_t &at, Parameters &out)
{
    if (at >= tokens.size() || tokens[at] != "(")
        return false;
    ++at;
    if (at >= tokens.size() || tokens[at] == "(" || tokens[at] == ")")
        return false;
    std::string name = tokens[at++];
    std::vector<std::string> values;
    bool branch = false;
    while (at < tokens.size() && tokens[at] != ")") {
        if (tokens[at] == "(") {
            branch = true;
            if (!parse_branch(tokens, at, out))
                return false;
        } else {
            std::string token = tokens[at++];
            if (!token.empty() && token[0] == '"') {
                std::istringstream words(token.substr(1));
                std::string word;
                while (words >> word)
                    values.push_back(word);
            } else {
                values.push_back(token);
            }
        }
    }
    if (at >= tokens.size())
        return false;
    ++at;
    if (!branch)
        out.leaves[name] = values;
    return true;
}

// FRONT END
// Each pole p with residue r adds r / (s - p). The state follows the input as a straight line
// between points, which keeps the filter exact for the piecewise-linear waves that the tools pass.
struct Section {
    Complex a, b0, b1, residue, state;
    double weight;  // 2 for a complex pair, 1 for a real pole
};

struct FrontEnd {
    std::vector<Section> sections;
    double constant = 0.0;
    double previous_input = 0.0;
    bool started = false;

    void build(const std::vector<double> &pole_re, const std::vector<double> &pole_im,
               const std::vector<double> &res_re, const std::vector<double> &res_im, double d, double step)
    {
        sections.clear();
        constant = d;
        for (size_t k = 0; k < pole_re.size(); ++k) {
            if (pole_im[k] < 0)
                continue;
            Complex p(pole_re[k], pole_im[k]);
            Section s;
            s.a = std::exp(p * step);
            Complex i0 = (s.a - 1.0) / p;
            Complex i1 = (s.a - 1.0 - p * step) / (p * p * step);
            s.b0 = i0 - i1;
            s.b1 = i1;
            s.residue = Complex(res_re[k], res_im[k]);
            s.state = 0.0;
            s.weight = pole_im[k] > 0 ? 2.0 : 1.0;
            sections.push_back(s);
        }
        reset();
    }

    void reset()
    {
        for (Section &s : sections)
            s.state = 0.0;
        previous_input = 0.0;
        started = false;
    }

    double step(double input)
    {
        double output = constant * input;
        for (Section &s : sections) {
            if (started)
                s.state = s.a * s.state + s.b0 * previous_input + s.b1 * input;
            output += s.weight * (s.residue * s.state).real();
        }
        previous_input = input;
        started = true;
        return output;
    }
};

int64_t floor_div(int64_t value, int64_t divisor)
{
    int64_t quotient = value / divisor;
    if (value % divisor != 0 && (value < 0) != (divisor < 0))
        --quotient;
    return quotient;
}

// SEEDED GAUSSIAN
// xoshiro256** with the polar method, about four times faster than the standard library's pair,
// which takes most of a long run otherwise
struct Gaussian {
    uint64_t state[4];
    bool cached = false;
    double spare = 0.0;

    explicit Gaussian(uint64_t seed)
    {
        for (uint64_t &word : state) {
            seed += 0x9e3779b97f4a7c15ULL;
            uint64_t z = seed;
            z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
            z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
            word = z ^ (z >> 31);
        }
    }

    static uint64_t rotate(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

    double uniform()
    {
        uint64_t result = rotate(state[1] * 5, 7) * 9;
        uint64_t t = state[1] << 17;
        state[2] ^= state[0];
        state[3] ^= state[1];
        state[1] ^= state[2];
        state[0] ^= state[3];
        state[2] ^= t;
        state[3] = rotate(state[3], 45);
        return double(result >> 11) * 0x1.0p-53;
    }

    double operator()()
    {
        if (cached) {
            cached = false;
            return spare;
        }
        double u, v, r;
        do {
            u = 2.0 * uniform() - 1.0;
            v = 2.0 * uniform() - 1.0;
            r = u * u + v * v;
        } while (r >= 1.0 || r == 0.0);
        double scale = std::sqrt(-2.0 * std::log(r) / r);
        spare = v * scale;
        cached = true;
        return u * scale;
    }
};

double upper_tail(double z) { return 0.5 * std::erfc(z / std::sqrt(2.0)); }

struct Decision {
    double time;
    double y_v;
};

struct Model {
    double step = 0.0;
    double ui = 0.0;
    int samples_per_ui = 0;
    FrontEnd front_end;
    std::vector<double> impulse;  // front-end output for the channel impulse
    std::vector<double> pulse;    // one UI of unit drive
    // Each comparator sees the ADC input through its own ladder tap, so every threshold has its
    // own filter behind the front end and its own pulse. Without ladder parameters they pass the
    // ADC input unchanged.
    FrontEnd ladders[ADCS][LEVELS];
    std::vector<double> level_pulses[ADCS][LEVELS];
    size_t pulse_start = 0;
    double thresholds_mv[ADCS][LEVELS];
    double noise_mv = 0.0;
    double rj_ui = 0.0;
    double ppm = 0.0;
    double sj_uipp = 0.0;
    double sj_freq_hz = 0.0;
    double start_ui = 0.0;
    uint64_t seed = 1;
    kr_config config;
    kr_state *backend = nullptr;
    Gaussian normal{1};

    // GETWAVE STREAM
    int64_t input_index = 0;
    std::vector<double> history[ADCS][LEVELS];  // the last HISTORY_UI of each comparator's wave
    bool pending = false;         // next_sample's jittered instant is drawn but not yet reached
    double pending_ui = 0.0;
    int64_t next_sample = 0;
    std::vector<int32_t> word;
    int64_t word_index = 0;
    std::deque<Decision> decisions;
    double held_y = 0.0;
    int previous_bit = 1;
    std::string parameters_out;
    std::string message;

    ~Model()
    {
        if (backend)
            kr_destroy(backend);
    }

    double sample_time_ui(double m) const
    {
        double nominal = m * 0.5 / (1.0 + ppm * 1e-6);
        return start_ui + nominal - 0.5 * sj_uipp * std::sin(2.0 * M_PI * sj_freq_hz * nominal * ui);
    }

    // values_mv holds sample m's value at each comparator of its ADC
    int32_t quantise(const double *values_mv, int64_t m) const
    {
        const double *levels = thresholds_mv[m & 3];
        int32_t code = 0;
        for (int k = 0; k < LEVELS; ++k)
            code += values_mv[k] > levels[k] ? 1 : 0;
        return 2 * code - 7;
    }
};

Model *start_model(double *impulse, long row_size, double step, double ui, const char *text, std::string &error)
{
    Parameters parameters;
    std::vector<std::string> tokens;
    tokenise(text ? text : "", tokens);
    size_t at = 0;
    if (!parse_branch(tokens, at, parameters) || at != tokens.size()) {
        error = "AMI parameter string is not a well-formed tree";
        return nullptr;
    }
    if (!(step > 0) || !(ui > 0) || row_size < 2) {
        error = "sample interval, bit time and row size must be positive";
        return nullptr;
    }
    double ratio = ui / step;
    if (std::fabs(ratio - std::round(ratio)) > 1e-6 || std::round(ratio) < 4) {
        error = "bit time must be at least four whole sample intervals";
        return nullptr;
    }

    Model *model = new Model();
    model->step = step;
    model->ui = ui;
    model->samples_per_ui = int(std::round(ratio));

    std::vector<double> pole_re = parameters.numbers("fe_pole_re", 0);
    size_t poles = pole_re.size();
    std::vector<double> pole_im = parameters.numbers("fe_pole_im", poles);
    std::vector<double> res_re = parameters.numbers("fe_residue_re", poles);
    std::vector<double> res_im = parameters.numbers("fe_residue_im", poles);
    double constant = parameters.number("fe_constant");
    std::vector<double> thresholds = parameters.numbers("thresholds_mv", ADCS * LEVELS);
    model->noise_mv = parameters.number("noise_mv");
    model->rj_ui = parameters.number("rj_ps") * 1e-12 / ui;
    model->ppm = parameters.number("ppm");
    model->sj_uipp = parameters.number("sj_uipp");
    model->sj_freq_hz = parameters.number("sj_freq_hz");
    model->start_ui = parameters.number("start_ui");
    model->seed = uint64_t(parameters.number("seed"));
    kr_config_default(&model->config);
    model->config.mu_shift = int32_t(parameters.number("mu_shift"));
    model->config.save_shift = int32_t(parameters.number("save_shift"));
    model->config.latency = int32_t(parameters.number("latency"));
    model->config.adapt_position = int32_t(parameters.number("adapt_position"));

    // PRESET AND FREEZE
    if (parameters.has("alpha_preset_mv") || parameters.has("s_ave_preset_mv")) {
        std::vector<double> preset = parameters.numbers("alpha_preset_mv", KR_BINS);
        for (int bin = 0; bin < KR_BINS; ++bin)
            model->config.alpha_init[bin] = int32_t(std::lround(preset[size_t(bin)] / UNIT_MV * (1 << KR_COEF_FRAC)));
        model->config.s_ave_init =
            int32_t(std::lround(parameters.number("s_ave_preset_mv") / UNIT_MV * (1 << KR_COEF_FRAC)));
    }
    if (parameters.has("freeze"))
        model->config.freeze = parameters.number("freeze") != 0.0 ? 1 : 0;

    // LADDER TAPS
    size_t order = 0;
    std::vector<double> tap_re, tap_im, tap_res_re, tap_res_im, tap_constant;
    if (parameters.has("ladder_order")) {
        double requested = parameters.number("ladder_order");
        if (!(requested >= 0 && requested <= 64 && requested == std::floor(requested)))
            parameters.error += "ladder_order must be a whole number from 0 to 64; ";
        else
            order = size_t(requested);
        size_t count = size_t(ADCS * LEVELS) * order;
        tap_re = parameters.numbers("ladder_pole_re", count);
        tap_im = parameters.numbers("ladder_pole_im", count);
        tap_res_re = parameters.numbers("ladder_residue_re", count);
        tap_res_im = parameters.numbers("ladder_residue_im", count);
        tap_constant = parameters.numbers("ladder_constant", ADCS * LEVELS);
    }

    if (!parameters.error.empty()) {
        error = parameters.error;
        delete model;
        return nullptr;
    }
    for (size_t k = 0; k < poles; ++k) {
        if (!(pole_re[k] < 0)) {
            error = "front-end pole in the right half plane";
            delete model;
            return nullptr;
        }
    }
    for (double re : tap_re) {
        if (!(re < 0)) {
            error = "ladder pole in the right half plane";
            delete model;
            return nullptr;
        }
    }
    for (int a = 0; a < ADCS; ++a) {
        for (int k = 0; k < LEVELS; ++k) {
            model->thresholds_mv[a][k] = thresholds[a * LEVELS + k];
            if (k && !(thresholds[a * LEVELS + k] > thresholds[a * LEVELS + k - 1])) {
                error = "thresholds of ADC " + std::to_string(a) + " do not rise";
                delete model;
                return nullptr;
            }
        }
    }
    if (model->noise_mv < 0 || model->rj_ui < 0) {
        error = "noise and jitter must not be negative";
        delete model;
        return nullptr;
    }

    model->backend = kr_create(&model->config);
    if (!model->backend) {
        error = "back-end configuration rejected";
        delete model;
        return nullptr;
    }
    model->front_end.build(pole_re, pole_im, res_re, res_im, constant, step);
    for (int a = 0; a < ADCS; ++a) {
        for (int k = 0; k < LEVELS; ++k) {
            if (tap_constant.empty()) {
                model->ladders[a][k].build({}, {}, {}, {}, 1.0, step);
                continue;
            }
            size_t from = size_t(a * LEVELS + k) * order;
            auto slice = [&](const std::vector<double> &all) {
                return std::vector<double>(all.begin() + long(from), all.begin() + long(from + order));
            };
            model->ladders[a][k].build(slice(tap_re), slice(tap_im), slice(tap_res_re), slice(tap_res_im),
                                       tap_constant[size_t(a * LEVELS + k)], step);
        }
    }
    model->normal = Gaussian(model->seed);

    // IMPULSE AND PULSE
    model->impulse.resize(size_t(row_size));
    for (long k = 0; k < row_size; ++k)
        model->impulse[size_t(k)] = model->front_end.step(impulse[k]);
    model->front_end.reset();
    std::memcpy(impulse, model->impulse.data(), sizeof(double) * size_t(row_size));
    int span = model->samples_per_ui;
    std::vector<double> full(size_t(row_size + span), 0.0);
    double running = 0.0, peak = 0.0;
    for (size_t j = 0; j < full.size(); ++j) {
        if (j < size_t(row_size))
            running += model->impulse[j];
        if (j >= size_t(span) && j - size_t(span) < size_t(row_size))
            running -= model->impulse[j - size_t(span)];
        full[j] = running;
        peak = std::max(peak, std::fabs(running));
    }

    // The flight time and both ends under 1e-3 of the peak are cut from the pulse that long runs
    // use, which also drops the wrap-around of the channel's FFT. GetWave keeps the whole response.
    size_t first = 0, last = full.size() - 1;
    while (first < full.size() && std::fabs(full[first]) < 1e-3 * peak)
        ++first;
    while (last > first && std::fabs(full[last]) < 1e-3 * peak)
        --last;
    first = first > size_t(2 * span) ? first - size_t(2 * span) : 0;
    last = std::min(full.size() - 1, last + size_t(span));
    model->pulse.assign(full.begin() + long(first), full.begin() + long(last) + 1);
    model->pulse_start = first;

    // COMPARATOR PULSES
    // Every comparator's pulse keeps the window of the ADC input's pulse, so the two stay aligned.
    for (int a = 0; a < ADCS; ++a) {
        for (int k = 0; k < LEVELS; ++k) {
            FrontEnd &ladder = model->ladders[a][k];
            std::vector<double> tap(static_cast<size_t>(row_size));
            for (long j = 0; j < row_size; ++j)
                tap[size_t(j)] = ladder.step(model->impulse[size_t(j)]);
            ladder.reset();
            std::vector<double> &level = model->level_pulses[a][k];
            level.assign(last - first + 1, 0.0);
            double sum = 0.0;
            for (size_t j = 0; j <= last; ++j) {
                if (j < size_t(row_size))
                    sum += tap[j];
                if (j >= size_t(span) && j - size_t(span) < size_t(row_size))
                    sum -= tap[j - size_t(span)];
                if (j >= first)
                    level[j - first] = sum;
            }
        }
    }
    return model;
}

// BACK END
bool decide_word(Model *model, double first_sample)
{
    kr_word_out out;
    if (kr_process_word(model->backend, model->word.data(), &out) != KR_OK)
        return false;
    for (int k = 0; k < out.count; ++k) {
        double position = first_sample + double(out.centre[k]) / STEPS_PER_SAMPLE;
        double time = model->sample_time_ui(position) * model->ui;
        int previous = k ? out.decision[k - 1] : model->previous_bit;
        double y = (double(out.u[k]) - previous * double(out.a[k])) / double(1 << KR_EYE_FRAC) * UNIT_MV * 1e-3;
        model->decisions.push_back({time, y});
    }
    model->previous_bit = out.decision[out.count - 1];
    return true;
}

// PRBS7
struct Prbs7 {
    uint32_t state = 0x7F;
    int next()
    {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | uint32_t(bit)) & 0x7F;
        return bit ? 1 : -1;
    }
};

double crossing_offset(const std::vector<double> &pulse, int per_ui)
{
    size_t peak = 0;
    for (size_t j = 1; j < pulse.size(); ++j)
        if (pulse[j] > pulse[peak])
            peak = j;
    double found = -1.0;
    for (size_t j = peak > size_t(per_ui) ? peak - size_t(per_ui) : 0; j < peak; ++j) {
        double a = pulse[j] - (j + per_ui < pulse.size() ? pulse[j + per_ui] : 0.0);
        double b = pulse[j + 1] - (j + 1 + per_ui < pulse.size() ? pulse[j + 1 + per_ui] : 0.0);
        if (a < 0 && b >= 0)
            found = (double(j) + a / (a - b)) / per_ui;
    }
    return found;
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    (void)aggressors;
    static thread_local std::string failure;
    std::string error;
    Model *model = start_model(impulse_matrix, row_size, sample_interval, bit_time, AMI_parameters_in, error);
    if (!model) {
        failure = "kresta_ami: " + error;
        if (msg)
            *msg = const_cast<char *>(failure.c_str());
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>("(kresta_ami)");
        if (AMI_memory_handle)
            *AMI_memory_handle = nullptr;
        return 0;
    }
    model->message = "kresta_ami: front end of " + std::to_string(model->front_end.sections.size()) +
                     " sections, blind 2x back end ready";
    model->parameters_out = "(kresta_ami)";
    if (msg)
        *msg = const_cast<char *>(model->message.c_str());
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    *AMI_memory_handle = model;
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory)
{
    Model *model = static_cast<Model *>(AMI_memory);
    if (!model || !wave || wave_size <= 0)
        return 0;
    int64_t first = model->input_index;

    // FRONT END AND LADDER TAPS
    std::vector<double> filtered(static_cast<size_t>(wave_size));
    for (long k = 0; k < wave_size; ++k)
        filtered[size_t(k)] = model->front_end.step(wave[k]);
    std::vector<double> taps[ADCS][LEVELS];
    for (int a = 0; a < ADCS; ++a) {
        for (int level = 0; level < LEVELS; ++level) {
            taps[a][level].resize(size_t(wave_size));
            for (long k = 0; k < wave_size; ++k)
                taps[a][level][size_t(k)] = model->ladders[a][level].step(filtered[size_t(k)]);
        }
    }

    // BLIND SAMPLING
    // Sample m is taken at its own instant by straight-line interpolation between wave points.
    // Its jitter is drawn once, and a sample that the call cannot reach waits for the next call.
    int64_t kept = int64_t(model->history[0][0].size());
    auto point = [&](int a, int level, int64_t index, bool &missing) {
        if (index < 0)
            return 0.0;
        if (index >= first)
            return taps[a][level][size_t(index - first)];
        if (index < first - kept) {
            missing = true;
            return 0.0;
        }
        return model->history[a][level][size_t(index - (first - kept))];
    };
    while (true) {
        if (!model->pending) {
            model->pending_ui = model->sample_time_ui(double(model->next_sample));
            if (model->rj_ui > 0)
                model->pending_ui += model->rj_ui * model->normal();
            model->pending = true;
        }
        double position = model->pending_ui * model->samples_per_ui;
        int64_t below = int64_t(std::floor(position));
        if (below + 1 >= first + wave_size)
            break;
        double fraction = position - double(below);
        int adc = int(model->next_sample & 3);
        bool missing = false;
        double values_mv[LEVELS];
        for (int level = 0; level < LEVELS; ++level) {
            double a = point(adc, level, below, missing);
            double b = point(adc, level, below + 1, missing);
            values_mv[level] = 1e3 * (a + (b - a) * fraction);
        }
        if (missing) {
            model->message = "kresta_ami: a sample fell more than " + std::to_string(HISTORY_UI) +
                             " UI before the wave of its call";
            return 0;
        }
        model->pending = false;
        if (model->noise_mv > 0) {
            double noise = model->noise_mv * model->normal();
            for (double &value : values_mv)
                value += noise;
        }
        model->word.push_back(model->quantise(values_mv, model->next_sample));
        ++model->next_sample;
        if (model->word.size() == KR_WORD_SAMPLES) {
            if (!decide_word(model, double(model->word_index * KR_WORD_SAMPLES)))
                return 0;
            model->word.clear();
            ++model->word_index;
        }
    }
    size_t limit = size_t(HISTORY_UI * model->samples_per_ui);
    for (int a = 0; a < ADCS; ++a) {
        for (int level = 0; level < LEVELS; ++level) {
            std::vector<double> &kept_wave = model->history[a][level];
            kept_wave.insert(kept_wave.end(), taps[a][level].begin(), taps[a][level].end());
            if (kept_wave.size() > limit)
                kept_wave.erase(kept_wave.begin(), kept_wave.end() - long(limit));
        }
    }

    // DECISION-POINT WAVE
    // Each decision holds for one UI around its instant, shifted by the output delay, so a tool
    // that samples at clock time plus half a UI reads the decision value.
    double delay = OUTPUT_DELAY_UI * model->ui;
    double half = 0.5 * model->ui;
    long clocks = 0;
    for (long k = 0; k < wave_size; ++k) {
        double time = double(first + k) * model->step;
        while (!model->decisions.empty() && model->decisions.front().time + delay - half <= time) {
            const Decision &next = model->decisions.front();
            model->held_y = next.y_v;
            if (clock_times)
                clock_times[clocks++] = next.time + delay - half;
            model->decisions.pop_front();
        }
        wave[k] = model->held_y;
    }
    if (clock_times)
        clock_times[clocks] = -1.0;
    model->input_index += wave_size;

    int32_t alpha[KR_BINS], s_ave;
    kr_get_coefficients(model->backend, alpha, &s_ave);
    std::ostringstream text;
    text << "(kresta_ami (alpha_mv";
    for (int bin = 0; bin < KR_BINS; ++bin)
        text << ' ' << double(alpha[bin]) / (1 << KR_COEF_FRAC) * UNIT_MV;
    text << ") (s_ave_mv " << double(s_ave) / (1 << KR_COEF_FRAC) * UNIT_MV << "))";
    model->parameters_out = text.str();
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

int32_t kr_ami_samples_per_ui(void *handle)
{
    Model *model = static_cast<Model *>(handle);
    return model ? model->samples_per_ui : 0;
}

int32_t kr_ami_pulse(void *handle, double *pulse, int32_t capacity)
{
    Model *model = static_cast<Model *>(handle);
    if (!model)
        return -1;
    int32_t count = int32_t(model->pulse.size());
    for (int32_t k = 0; k < count && k < capacity; ++k)
        pulse[k] = model->pulse[size_t(k)];
    return count;
}

int32_t kr_ami_level_pulse(void *handle, int32_t adc, int32_t level, double *pulse, int32_t capacity)
{
    Model *model = static_cast<Model *>(handle);
    if (!model || adc < 0 || adc >= ADCS || level < 0 || level >= LEVELS)
        return -1;
    const std::vector<double> &shape = model->level_pulses[adc][level];
    int32_t count = int32_t(shape.size());
    for (int32_t k = 0; k < count && k < capacity; ++k)
        pulse[k] = shape[size_t(k)];
    return count;
}

int32_t kr_ami_pulse_start(void *handle)
{
    Model *model = static_cast<Model *>(handle);
    return model ? int32_t(model->pulse_start) : -1;
}

int kr_ami_run(void *handle, const kr_run_config *run, kr_run_result *result)
{
    Model *model = static_cast<Model *>(handle);
    if (!model || !run || !result || run->words < 3)
        return KR_ERR_NULL;

    kr_config config = model->config;
    config.mu_shift = run->mu_shift;
    config.phase_offset = run->phase_offset;
    if (run->preset) {
        for (int bin = 0; bin < KR_BINS; ++bin)
            config.alpha_init[bin] = int32_t(std::lround(run->alpha_mv[bin] / UNIT_MV * (1 << KR_COEF_FRAC)));
        config.s_ave_init = int32_t(std::lround(run->s_ave_mv / UNIT_MV * (1 << KR_COEF_FRAC)));
    }
    kr_state *backend = kr_create(&config);
    if (!backend)
        return KR_ERR_CONFIG;

    // PULSE IN UI
    const std::vector<double> &pulse = model->pulse;
    int per_ui = model->samples_per_ui;
    double origin = crossing_offset(pulse, per_ui);
    if (origin < 0) {
        kr_destroy(backend);
        return KR_ERR_CONFIG;
    }
    double pulse_ui = double(pulse.size() - 1) / per_ui;
    double margin = std::ceil(pulse_ui) + 2.0;
    double step_ui = 0.5 / (1.0 + run->ppm * 1e-6);
    double sigma_t_ui = model->rj_ui;
    double amplitude_mv = run->amplitude_v * 1e3;

    int64_t samples = int64_t(run->words) * KR_WORD_SAMPLES;
    int64_t bit_count = int64_t(margin + samples * step_ui + run->sj_uipp + 64);
    std::vector<int8_t> bits(static_cast<size_t>(bit_count));
    Prbs7 prbs;
    for (auto &bit : bits)
        bit = int8_t(prbs.next());

    auto data_time = [&](double m) {
        double nominal = m * step_ui;
        double tau = margin + origin + run->start_ui + nominal;
        if (run->sj_uipp != 0.0)
            tau -= 0.5 * run->sj_uipp * std::sin(2.0 * M_PI * run->sj_freq_hz * nominal * model->ui);
        return tau;
    };

    // Code probabilities of one sample. A threshold more than TAIL_Z sigma away counts as certain,
    // which leaves out terms under 2e-33.
    const double TAIL_Z = 12.0;
    auto code_probabilities = [&](double v, double sigma, const double *t, double *p) {
        for (int c = 0; c < 8; ++c) {
            double low = c == 0 ? -INFINITY : t[c - 1];
            double high = c == 7 ? INFINITY : t[c];
            double z_low = sigma > 0 ? (low - v) / sigma : (low - v) * INFINITY;
            double z_high = sigma > 0 ? (high - v) / sigma : (high - v) * INFINITY;
            double value;
            if (z_low >= TAIL_Z || z_high <= -TAIL_Z)
                value = 0.0;
            else if (z_low > 0)
                value = upper_tail(z_low) - (z_high >= TAIL_Z ? 0.0 : upper_tail(z_high));
            else if (z_high < 0)
                value = upper_tail(-z_high) - (z_low <= -TAIL_Z ? 0.0 : upper_tail(-z_low));
            else
                value = 1.0 - (z_low <= -TAIL_Z ? 0.0 : upper_tail(-z_low)) - (z_high >= TAIL_Z ? 0.0 : upper_tail(z_high));
            p[c] = value > 0 ? value : 0.0;
        }
    };
    // value and slope (mV and mV a UI) of the noiseless wave at data time tau
    // PRBS7 repeats every 127 bits, so once every cursor is inside the pattern the noiseless wave
    // repeats too. One period is summed on the pulse's own grid, and every cursor shares the
    // interpolation fraction, which makes the table exact for straight-line interpolation.
    const int64_t PERIOD = 127;
    int64_t pulse_points = int64_t(pulse.size());
    int64_t base = PERIOD * int64_t(std::ceil(pulse_ui / double(PERIOD)));
    auto period_of = [&](const std::vector<double> &shape) {
        std::vector<double> period(size_t(PERIOD * per_ui + 1), 0.0);
        for (size_t j = 0; j < period.size(); ++j) {
            int64_t point = base * per_ui + int64_t(j);
            for (int64_t k = (point - pulse_points) / per_ui; k * per_ui <= point; ++k) {
                int64_t offset = point - k * per_ui;
                if (k < 0 || offset >= pulse_points)
                    continue;
                period[j] += bits[size_t(k % PERIOD)] * shape[size_t(offset)];
            }
        }
        return period;
    };
    std::vector<double> periods[ADCS][LEVELS];
    for (int a = 0; a < ADCS; ++a)
        for (int k = 0; k < LEVELS; ++k)
            periods[a][k] = period_of(model->level_pulses[a][k]);
    // point and fraction of data time tau on the period's grid, shared by every comparator
    auto grid_at = [&](double tau, double &fraction) {
        double position = std::fmod(tau - double(base), double(PERIOD)) * per_ui;
        if (position < 0)
            position += double(PERIOD * per_ui);
        int64_t j = int64_t(std::floor(position));
        if (j >= PERIOD * per_ui)
            j -= PERIOD * per_ui;
        fraction = position - double(j);
        return size_t(j);
    };

    Gaussian normal(run->seed);
    std::vector<int32_t> x(KR_WORD_SAMPLES);
    // noiseless values and slopes of this word and the one before, for the error probabilities
    std::vector<double> probability(2 * KR_WORD_SAMPLES * 8, 0.0);
    kr_word_out out;

    for (int32_t w = 0; w < run->words; ++w) {
        std::copy(probability.begin() + KR_WORD_SAMPLES * 8, probability.end(), probability.begin());
        for (int i = 0; i < KR_WORD_SAMPLES; ++i) {
            int64_t m = int64_t(w) * KR_WORD_SAMPLES + i;
            double tau = data_time(double(m));
            int adc = int(m & 3);
            double fraction;
            size_t j = grid_at(tau, fraction);
            // value (mV) and slope (pulse units a UI) of each comparator's noiseless wave
            double values[LEVELS], slopes[LEVELS], gaps[LEVELS];
            for (int k = 0; k < LEVELS; ++k) {
                double low = periods[adc][k][j], high = periods[adc][k][j + 1];
                slopes[k] = (high - low) * per_ui;
                values[k] = (low + (high - low) * fraction) * amplitude_mv;
                gaps[k] = model->thresholds_mv[adc][k] - values[k];
            }
            // Noise and jitter move every comparator of the sample together, so its code is the
            // number of comparators whose gap to threshold the shared error exceeds. The jitter's
            // spread is taken at the centre comparator.
            std::sort(gaps, gaps + LEVELS);
            double rise = slopes[CENTRE] * amplitude_mv * sigma_t_ui;
            code_probabilities(0.0, std::sqrt(model->noise_mv * model->noise_mv + rise * rise), gaps,
                               &probability[size_t(i + KR_WORD_SAMPLES) * 8]);
            double jitter = sigma_t_ui > 0 ? normal() : 0.0;
            double noise = model->noise_mv > 0 ? model->noise_mv * normal() : 0.0;
            for (int k = 0; k < LEVELS; ++k)
                values[k] += noise - slopes[k] * amplitude_mv * sigma_t_ui * jitter;
            x[size_t(i)] = model->quantise(values, m);
        }

        int32_t alpha_before[KR_BINS], s_ave_before;
        kr_get_coefficients(backend, alpha_before, &s_ave_before);
        if (kr_process_word(backend, x.data(), &out) != KR_OK) {
            kr_destroy(backend);
            return KR_ERR_SAMPLE;
        }

        // DECISIONS AGAINST THE BITS SENT
        int32_t errors = 0;
        double p_sum = 0.0, worst_phase = 0.0;
        for (int k = 0; k < out.count; ++k) {
            int32_t centre = out.centre[k];
            double position = double(int64_t(w) * KR_WORD_SAMPLES) + double(centre) / STEPS_PER_SAMPLE;
            double relative = data_time(position) - origin - 0.5;
            int64_t index = int64_t(std::llround(relative));
            double phase = relative - double(index);
            if (std::fabs(phase) > worst_phase)
                worst_phase = std::fabs(phase);
            if (index < 1 || index >= bit_count)
                continue;
            int sent = bits[size_t(index)];
            int before = bits[size_t(index - 1)];
            if (out.decision[k] != sent)
                ++errors;

            // exact probability over the two samples' eight codes each, previous bit right
            int64_t m0 = floor_div(centre - 1, STEPS_PER_SAMPLE);
            int32_t f = ((centre - 1) & (STEPS_PER_SAMPLE - 1)) + 1;
            int32_t early = (STEPS_PER_SAMPLE - f) >> 4;
            int64_t level = int64_t(STEPS_PER_SAMPLE - f) * alpha_before[early] + int64_t(f) * alpha_before[early + 4];
            const double *p_code[2];
            bool known = m0 + KR_WORD_SAMPLES >= 0 && int64_t(w) * KR_WORD_SAMPLES + m0 >= 0;
            for (int s = 0; s < 2; ++s)
                p_code[s] = &probability[size_t(m0 + s + KR_WORD_SAMPLES) * 8];
            if (!known)
                continue;
            double p_wrong = 0.0;
            for (int c0 = 0; c0 < 8; ++c0) {
                if (p_code[0][c0] == 0.0)
                    continue;
                for (int c1 = 0; c1 < 8; ++c1) {
                    int64_t u = (int64_t(STEPS_PER_SAMPLE - f) * (2 * c0 - 7) + int64_t(f) * (2 * c1 - 7))
                                << KR_COEF_FRAC;
                    int decided = (u - before * level) >= 0 ? 1 : -1;
                    if (decided != sent)
                        p_wrong += p_code[0][c0] * p_code[1][c1];
                }
            }
            p_sum += p_wrong;
        }

        for (int bin = 0; bin < KR_BINS; ++bin)
            result->alpha_mv[size_t(w) * KR_BINS + bin] = double(out.alpha[bin]) / (1 << KR_COEF_FRAC) * UNIT_MV;
        result->s_ave_mv[w] = double(out.s_ave) / (1 << KR_COEF_FRAC) * UNIT_MV;
        result->bits[w] = out.count;
        result->errors[w] = errors;
        result->p_wrong[w] = p_sum;
        result->phase_error_ui[w] = worst_phase;
    }
    kr_destroy(backend);
    return KR_OK;
}

}  // extern "C"
