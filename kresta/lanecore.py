from pathlib import Path

import numpy as np

from kresta import ami, backend, rtl, spice, netlist, prbs, sources, capture, linkmodel, measure, thresholds as adc

ROOT = Path(__file__).resolve().parents[1]

UI = 62.5e-12
SAMPLE = UI / 2
CLOCK_PERIOD = 2 * UI
PPM = 200.0
PAD = "150f"
WORD_SAMPLES = 256
LEAD_IN = 16
MAX_STEP = "2p"
CLOCK_START = -sources.EDGE_TIME / 2
# Not named as any run, because a run writes its deck to its own name and the nodeset
# attempts include this file.
NODESET_FILE = "op_nodeset.inc"
SUPPLIES = ["vcc_bias", "vcc_fe", "vcc_ck", "vcc_adc", "vcc_div", "vcc_dmx"]
LANE_INSTANCE = ("Xlane rxp rxn ckip ckin ckqp ckqn vcc_bias vcc_fe vcc_ck vcc_adc "
                 "vcc_div vcc_dmx 0 rx_lane")
NOMINAL_THRESHOLDS = [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]
DECISION_LATENCY = 7
PRIME_WORDS = 24  # model words ahead of the captured ones, so the slope and the adaptation start from a history
TRAINING_WORDS = 2400  # link-model words the logic adapts on before the lane

CAPTURED = (
    [f"xlane.k{k}{s}" for k in range(4) for s in "pn"]
    + [f"xlane.a{k}b{j}{s}" for k in range(4) for j in range(3) for s in "pn"]
    + [f"xlane.d{j}q{i}{s}" for j in range(3) for i in range(2) for s in "pn"]
    + ["xlane.rtp", "xlane.rtn", "xlane.o0p", "xlane.o0n"]
)
AC_PAIRS = {"vpad": ("rxp", "rxn"), **{f"vadc{k}": (f"xlane.o{k}p", f"xlane.o{k}n") for k in range(4)}}

# COMPARATOR INPUTS
# Threshold k (rising, 0 to 6) of each flash ADC is decided on this pair of ladder nodes, after
# the ladder's own roll-off and the tap delay equalisers.
COMPARATOR_TAPS = [("tp0", "tn6"), ("cp1", "cn5"), ("cp2", "cn4"), ("cp3", "cn3"), ("cp4", "cn2"),
                   ("cp5", "cn1"), ("tp6", "tn0")]
TAP_PAIRS = {f"vtap{a}{k}": (f"xlane.xadc{a}.{plus}", f"xlane.xadc{a}.{minus}")
             for a in range(4) for k, (plus, minus) in enumerate(COMPARATOR_TAPS)}

# rx_lane instances that make up the I clock path to ADC 0's comparators
CLOCK_PATH = ["xbias", "xrcki", "xrcki2", "xcki", "cwcip", "cwcin", "xck0", "xck2", "xdiv",
              "cwdvp", "cwdvn", "xadc0"]
# DEMULTIPLEXER CLOCK START
# The first 1:2s take their clocks AC-coupled and re-biased from a divider at 0.6 vcc. Under
# KLU the lane's operating point failed at cold unless those nodes started near that level,
# so every lane deck starts them there, as it starts the bandgap core.
DEMUX_REBIAS = 0.6
DEMUX_REBIAS_NODES = [f"xlane.xd{k}.{node}" for k in range(3) for node in ("ref", "clkp", "clkn")]

# clock pins behind the couplings of ADC 0's spine and of its first 1:2 (xd0)
SPINE = ("xlane.xadc0.sckp", "xlane.xadc0.sckn")
DEMUX_CLOCK = ("xlane.xd0.clkp", "xlane.xd0.clkn")
CLOCK_PATH_PORTS = "ckip ckin o0p o0n vcc_bias vcc_ck vcc_adc vcc_div vss"

# COMPARATOR APERTURE
# After the clock delay's 20 periods, ADC 0's input steps up once a period, each step a little
# later against the clock, and the centre comparator's decisions give the instant on its own
# ladder tap at which it samples.
DELAY_PERIODS = 20
APERTURE_STEPS = 40
APERTURE_FIRST = -30e-12      # first step's crossing after the bench clock's rising crossing
APERTURE_STEP = 1e-12
APERTURE_SWING = 0.12         # differential step at ADC 0's input, V
APERTURE_EDGE = 10e-12
APERTURE_HIGH = 50e-12        # the step falls back this long after the bench clock's crossing
CENTRE_TAP = ("xlane.xadc0.cp3", "xlane.xadc0.cn3")
CENTRE_DECISION = ("xlane.xadc0.th4p", "xlane.xadc0.th4n")
ADC0_PINS = ("xlane.k0p", "xlane.k0n")


class Lane:
    def __init__(self, folder, vdd, behavioural=False, seed=1):
        self.folder = Path(folder)
        self.vdd = vdd
        self.behavioural = behavioural
        self.seed = seed
        self.clock_cm = vdd - 1.0
        self.clock_swing = 0.5
        self.effort = {}

    # PROBED CLOCKS
    # A behavioural flash ADC or demux_cml has no coupling, so its own pins stand in.
    def probed(self, inner, pins):
        voltages = getattr(self, "voltages", None)
        return inner if not voltages or inner[0] in voltages else pins

    def adc0_clock(self):
        return self.probed(SPINE, ("xlane.k0p", "xlane.k0n"))

    def capture_clock(self):
        return self.probed(DEMUX_CLOCK, ("xlane.rtp", "xlane.rtn"))

    def captured(self):
        return list(CAPTURED) + [name for name in self.capture_clock() if name not in CAPTURED]

    # A behavioural flash ADC compares its own input, so it has no ladder taps to probe.
    def ac_pairs(self):
        return dict(AC_PAIRS) if self.behavioural else {**AC_PAIRS, **TAP_PAIRS}

    # DECK PIECES
    def supplies(self):
        return "\n".join(f"V{name} {name} 0 {self.vdd}" for name in SUPPLIES)

    def front(self):
        return "\n".join([
            "Rdp drvp txp 50",
            "Rdn drvn txn 50",
            f"Cptp txp 0 {PAD}",
            f"Cptn txn 0 {PAD}",
            "Xch txp txn rxp rxn 0 ch14",
            f"Cprp rxp 0 {PAD}",
            f"Cprn rxn 0 {PAD}",
        ])

    def clock_inputs(self):
        return "\n".join([
            "Rcip ckip_s ckip 50", "Rcin ckin_s ckin 50",
            "Rcqp ckqp_s ckqp 50", "Rcqn ckqn_s ckqn 50",
        ])

    def static_clocks(self):
        # I high and Q low, the state in which the transients start
        high = self.clock_cm + self.clock_swing / 2
        low = self.clock_cm - self.clock_swing / 2
        return "\n".join([
            f"Vcip ckip_s 0 {high}", f"Vcin ckin_s 0 {low}",
            f"Vcqp ckqp_s 0 {low}", f"Vcqn ckqn_s 0 {high}",
        ])

    def demux_start(self):
        return ".nodeset " + " ".join(f"v({node})={DEMUX_REBIAS * self.vdd:.4g}" for node in DEMUX_REBIAS_NODES)

    def deck(self, title, body, control, saved=(), nodeset=False):
        return "\n".join([
            title,
            ".include header.spice",
            ".include cells.spice",
            ".include ch14.sp",
            self.supplies(),
            self.front(),
            self.clock_inputs(),
            LANE_INSTANCE,
            "" if self.behavioural else spice.bias_start("xlane.xbias"),
            "" if self.behavioural else self.demux_start(),
            f".include {NODESET_FILE}" if nodeset else "",
            ".save " + " ".join(f"v({name})" for name in saved) if saved else "",
            body,
            ".control",
            control,
            ".endc",
            ".end",
            ""])

    # CHANNEL LOSS
    def channel_loss(self):
        deck = "\n".join([
            "kresta channel loss",
            ".include ch14.sp",
            "Vsp sp 0 dc 0 ac 1",
            "Vsn sn 0 dc 0 ac -1",
            "Rsp sp inp 50", "Rsn sn inn 50",
            "Xch inp inn outp outn 0 ch14",
            "Rlp outp 0 50", "Rln outn 0 50",
            ".control",
            "ac lin 3 7.9e9 8.1e9",
            "let s21 = db(v(outp)-v(outn))",
            "meas ac s21_db find s21 at=8e9",
            "print s21_db",
            ".endc", ".end", ""])
        log = spice.run(deck, self.folder, "channel_loss")
        return -spice.values(log, ["s21_db"])["s21_db"]

    # OPERATING POINT AND LINEAR RESPONSE
    def operating_point(self, cells_text, step=80e6, top=32e9):
        cm = self.guess_driver_cm()
        body = "\n".join([f"Vdrvp drvp 0 dc {cm} ac 0.5", f"Vdrvn drvn 0 dc {cm} ac -0.5",
                          self.static_clocks()])
        points = int(round(top / step))
        pairs = self.ac_pairs()
        differences = [f"let {name} = v({plus})-v({minus})" for name, (plus, minus) in pairs.items()]
        control = "\n".join([
            "option keepopinfo",
            f"ac lin {points} {step} {top}",
            *differences,
            "set wr_singlescale", "set wr_vecnames",
            "wrdata ac.txt " + " ".join(pairs),
            "rusage all",
            "setplot op1",
            "print all > op.txt",
        ])
        log, self.op_solver = solve(lambda solver: self.deck("kresta lane operating point", body,
                                                            with_solver(control, solver)),
                                    self.folder, "operating_point")
        self.effort["operating point and ac"] = spice.effort(log)
        self.response_grid = (points, step)
        voltages = read_print_all(self.folder / "op.txt")
        self.voltages = voltages
        devices = netlist.transistors(cells_text, LANE_INSTANCE)
        self.devices = devices
        if not devices and not self.behavioural:
            raise spice.SpiceError("no npn13G2 found in the lane")
        if devices:
            self.write_nodeset(voltages, self.folder / NODESET_FILE)
            worst, worst_at, tail, tail_at = headroom(devices, voltages, "xlane.vbn")
        else:
            worst = tail = float("nan")
            worst_at = tail_at = "none (behavioural)"
        vterm = voltages.get("xlane.xfe.vterm")
        if vterm is not None and abs(vterm - cm) > 0.02:
            raise spice.SpiceError(f"driver common mode {cm:.3f} V is off VTERM {vterm:.3f} V")
        return {"vce_max": worst, "vce_max_at": worst_at, "tail_min": tail, "tail_min_at": tail_at,
                "log": log, "solver": self.op_solver}

    def guess_driver_cm(self):
        # the front end's termination divider sits at 0.76 vcc
        return 0.76 * self.vdd

    def linear_response(self):
        """Driver open-circuit differential voltage to ADC 0's input, through channel, pads and front end."""
        points, step = self.response_grid
        frequency, vectors = capture.read_wrdata(self.folder / "ac.txt", list(self.ac_pairs()), complex_values=True)
        if len(frequency) != points:
            raise spice.SpiceError(f"ac.txt has {len(frequency)} rows, expected {points}")
        if not np.allclose(np.diff(frequency.real), step, rtol=1e-6):
            raise spice.SpiceError("response frequencies are not on the expected grid")
        return frequency.real, vectors["vadc0"]

    # TIMING
    def pulse(self, response, resolution=0.5e-12):
        """Pulse response at the ADC input to one 800 mVppd bit with 20 ps edges."""
        frequency, h = response
        step = frequency[1] - frequency[0]
        top = 1.0 / (2 * resolution)
        grid = np.arange(0.0, top + step / 2, step)
        spectrum = np.zeros(len(grid), dtype=complex)
        spectrum[0] = h[0].real
        spectrum[1:len(h) + 1] = h
        # one UI of +0.8 V open circuit with linear 20 ps edges
        edge = 20e-12
        f = grid
        shape = 0.8 * UI * np.sinc(f * UI) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * UI)
        wave = np.fft.irfft(spectrum * shape, n=2 * (len(grid) - 1)) / resolution
        times = np.arange(len(wave)) * resolution
        return times, wave

    def timing(self, response, clock_delay):
        times, wave = self.pulse(response)
        peak = int(np.argmax(wave))
        t_peak = times[peak]
        main = wave[peak]
        post = np.interp(t_peak + UI, times, wave)
        # The transients start in the state that the operating point solves, I fully high and Q
        # low, so their own operating point converges at once from its nodeset. The data start
        # is placed so that ADC 0's clock edge at its comparators falls a quarter UI after the pulse peak at
        # the ADC input.
        period = sources.clock_period(ppm=PPM)
        cycle = 0
        while cycle * period + CLOCK_START + clock_delay - t_peak - UI / 4 < 100e-12:
            cycle += 1
        data_start = cycle * period + CLOCK_START + clock_delay - t_peak - UI / 4
        first_sample = data_start + t_peak + UI / 4
        stop = first_sample + (2 * WORD_SAMPLES + 2) * SAMPLE * (1 + 1e-4) + 4 * CLOCK_PERIOD
        return {"t_peak": t_peak, "main_mv": 1e3 * main, "post_mv": 1e3 * post,
                "clock_start": CLOCK_START, "data_start": data_start, "first_sample": first_sample, "stop": stop,
                "period": period, "clock_delay": clock_delay}


    # LINK MODEL
    def train(self, response, thresholds, words=None):
        """Adapt alpha[0..7] and S_AVE on the link model with this corner's response and thresholds."""
        frequency, h = response
        pulse = linkmodel.pulse_from_response(frequency, h, swing_mv=800.0)
        result = linkmodel.run_link(pulse, words=words or TRAINING_WORDS, thresholds_mv=thresholds,
                                    ppm=PPM, start_phase_ui=0.25, seed=self.seed)
        if result.errors:
            raise spice.SpiceError(f"link model made {result.errors} errors while adapting")

        # RTL ON THE MODEL'S SAMPLES
        # The logic adapts from reset on the same samples; the C++ back end ran beside it only
        # to count the model's errors, and the two must agree bit for bit.
        alpha, s_ave = rtl.adapt(result.samples)
        if not (np.array_equal(alpha, result.final_alpha) and int(s_ave) == int(result.final_s_ave)):
            raise spice.SpiceError(f"RTL coefficients {list(alpha)}, {s_ave} differ from the back end's "
                                   f"{list(result.final_alpha)}, {result.final_s_ave}")
        return {"alpha": alpha, "s_ave": int(s_ave), "pulse": pulse, "thresholds": np.asarray(thresholds),
                "alpha_mv": backend.coefficient_mv(alpha), "s_ave_mv": float(backend.coefficient_mv(s_ave)),
                "model_errors": result.errors, "model_bits": result.bits_compared,
                "alpha_trace": result.alpha_mv, "s_ave_trace": result.s_ave_mv}

    # THRESHOLDS
    def thresholds(self):
        """Each ADC's seven thresholds (4 x 7, mV), with its comparators' clocks held in track."""
        if self.behavioural:
            return np.tile(NOMINAL_THRESHOLDS, (4, 1))
        # The master tracks while ckn is high. The spine is AC-coupled, so its levels come from
        # the clock delay run rather than from the operating point.
        high, low = self.clock_levels
        terminals = {node for device in self.devices for node in (device.collector, device.base, device.emitter)}
        start = {node: self.voltages[node] for node in terminals if adc.in_deck(node) and node in self.voltages}
        table = adc.adc_thresholds(self.folder, self.vdd, self.guess_driver_cm(), clock_high=high,
                                   clock_low=low, clock_rest=self.voltages[self.adc0_clock()[0]], nodeset=start)
        if np.any(np.diff(table, axis=1) <= 0):
            raise spice.SpiceError(f"thresholds do not rise: {table}")
        if np.max(np.abs(table - NOMINAL_THRESHOLDS)) > 25.0:
            raise spice.SpiceError(f"a threshold lies more than half an LSB from nominal: {table}")
        return table

    # CLOCK DELAY
    def clock_delay(self, cells_text):
        """Delay from the bench I clock's rising crossing to ADC 0's comparator clock pins.

        The deck holds the I clock path alone (input termination, clock buffer, the ADC 0 and
        ADC 2 drivers, the divider's input and ADC 0 with its comparators), cut from rx_lane, with
        ADC 0's input held at its operating point. The same run then measures the comparators'
        aperture (self.aperture).
        """
        period = CLOCK_PERIOD / (1 + PPM * 1e-6)
        settled = DELAY_PERIODS * period
        stop = settled + (APERTURE_STEPS + 1) * period
        lines = netlist.excerpt(cells_text, "rx_lane", CLOCK_PATH)
        pins = self.adc0_clock()
        inputs = [self.voltages["xlane.o0p"], self.voltages["xlane.o0n"]]
        probes = [] if self.behavioural else [*CENTRE_TAP, *CENTRE_DECISION, *ADC0_PINS]
        body = "\n".join([
            f".subckt clock_path {CLOCK_PATH_PORTS}", *lines, ".ends clock_path",
            *(f"V{name} {name} 0 {self.vdd}" for name in ("vcc_bias", "vcc_ck", "vcc_adc", "vcc_div")),
            self.clock_inputs().splitlines()[0], self.clock_inputs().splitlines()[1],
            self.aperture_steps(inputs, settled, period),
            "Ro0p o0p_s o0p 50", "Ro0n o0n_s o0n 50",
            f"Xlane ckip ckin o0p o0n vcc_bias vcc_ck vcc_adc vcc_div 0 clock_path",
            "" if self.behavioural else spice.bias_start("xlane.xbias"),
            self.clock_sources(first_edge=CLOCK_START, stop=stop, quadrature=False),
            ".save v(ckip_s) v(ckin_s) " + " ".join(f"v({name})" for name in [*pins, *probes]),
        ])
        control = "\n".join([
            f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata clock_delay.txt v(ckip_s) v(ckin_s) " + " ".join(f"v({name})" for name in [*pins, *probes]),
            "rusage all",
        ])
        log, _ = solve(lambda solver: "\n".join(["kresta clock delay", ".include header.spice",
                                         ".include cells.spice", body, ".control",
                                         with_solver(control, solver), ".endc", ".end", ""]),
              self.folder, "clock_delay")
        self.effort["clock delay"] = spice.effort(log)
        times, vectors = capture.read_wrdata(self.folder / "clock_delay.txt")
        source = capture.rising_edges(times, vectors["v(ckip_s)"], vectors["v(ckin_s)"])
        edges = capture.rising_edges(times, vectors[f"v({pins[0]})"], vectors[f"v({pins[1]})"])
        # the clock inputs are AC-coupled, so only edges after their offset has decayed count
        window = (source > settled - 6 * period) & (source <= settled)
        delays = [edges[edges > edge][0] - edge for edge in source[window] if np.any(edges > edge)]
        if len(delays) < 3:
            raise spice.SpiceError("clock delay run gave too few edges")
        delay = float(np.median(delays))
        held = (times > settled - 6 * period) & (times <= settled)
        self.clock_levels = (float(np.percentile(vectors[f"v({pins[0]})"][held], 98)),
                             float(np.percentile(vectors[f"v({pins[0]})"][held], 2)))
        if np.ptp(delays) > 2e-12:
            raise spice.SpiceError(f"clock delay not settled: {np.ptp(delays) * 1e12:.1f} ps spread")
        steps = source[source > settled + period / 2][:APERTURE_STEPS]
        self.aperture = 0.0 if self.behavioural else aperture(times, vectors, steps + delay)
        return delay

    def aperture_steps(self, inputs, settled, period):
        """ADC 0's input sources: held at the operating point until settled, then one step a
        period from -APERTURE_SWING/2 to +APERTURE_SWING/2, each APERTURE_STEP later."""
        half = APERTURE_SWING / 4
        points = [(0.0, 0.0), (settled + CLOCK_START + 0.3 * period, 0.0),
                  (settled + CLOCK_START + 0.3 * period + APERTURE_EDGE, -1.0)]
        for step in range(APERTURE_STEPS):
            edge = settled + CLOCK_START + (step + 1) * period
            crossing = edge + APERTURE_FIRST + step * APERTURE_STEP
            fall = edge + APERTURE_HIGH
            points += [(crossing - APERTURE_EDGE / 2, -1.0), (crossing + APERTURE_EDGE / 2, 1.0),
                       (fall, 1.0), (fall + APERTURE_EDGE, -1.0)]
        return "\n".join([
            sources.pwl_source("Vo0p", "o0p_s", "0", [(time, inputs[0] + half * level) for time, level in points]),
            sources.pwl_source("Vo0n", "o0n_s", "0", [(time, inputs[1] - half * level) for time, level in points]),
        ])

    def clock_sources(self, first_edge, stop, quadrature=True):
        period = sources.clock_period(ppm=PPM)
        text = ""
        for name, delay in (("i", 0.0), ("q", period / 4))[:2 if quadrature else 1]:
            text += sources.clock_pwl(f"vc{name}", stop, self.clock_swing, self.clock_cm,
                                      delay=first_edge + delay, ppm=PPM,
                                      positive=f"ck{name}p_s", negative=f"ck{name}n_s")
        return text

    # TRANSIENT
    # The transient solves its own operating point with KLU and no nodeset, because a nodeset
    # slows every later solve. Where KLU does not converge it is run again from a nodeset on
    # the HBT terminals taken from the operating point (KLU refuses one on internal nodes),
    # and then with the sparse solver, which the behavioural stand-ins need.
    def transient(self, timing):
        stop = timing["stop"]
        bits = prbs.prbs7(int(stop / UI) + 8, seed=0x7F)
        cm = self.guess_driver_cm()
        body = "\n".join([sources.data_pwl(bits, start=timing["data_start"], idle=0, vcm=cm),
                          self.clock_sources(first_edge=timing["clock_start"], stop=stop)])
        control = "\n".join([
            f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata lane.txt " + " ".join(f"v({name})" for name in self.captured()),
            "rusage all",
        ])
        attempts = [("lane", "klu", False)]
        if (self.folder / NODESET_FILE).exists():
            attempts += [("lane_nodeset", "klu", True), ("lane_sparse", "sparse", True)]
        failures = []
        for name, solver, nodeset in attempts:
            try:
                log = spice.run(self.deck("kresta lane", body, with_solver(control, solver, newton_first=nodeset),
                                          saved=self.captured(), nodeset=nodeset), self.folder, name)
                self.transient_start = name
                break
            except spice.SpiceError as error:
                failures.append(str(error))
        else:
            raise spice.SpiceError("lane transient failed every way: " + "; ".join(failures))
        self.effort["transient"] = spice.effort(log)
        self.sent = bits
        return capture.read_wrdata(self.folder / "lane.txt")

    def write_nodeset(self, voltages, target):
        terminals = set()
        for device in self.devices:
            terminals.update((device.collector, device.base, device.emitter))
        lines = [f".nodeset v({name})={voltages[name]:.6g}" for name in sorted(terminals)
                 if name in voltages]
        if self.devices and not lines:
            raise spice.SpiceError("the operating point holds no HBT terminal voltage")
        Path(target).write_text("\n".join(lines) + "\n")

    # DECISION
    def decide(self, table, timing, trained):
        times, vectors = table
        streams = []
        for k in range(4):
            edges = capture.rising_edges(times, vectors[f"v(xlane.k{k}p)"], vectors[f"v(xlane.k{k}n)"])
            bits = [f"v(xlane.a{k}b{j}" for j in range(3)]
            edges = edges[edges > timing["first_sample"] - 4 * CLOCK_PERIOD]
            instants, codes = read_on_edges(times, vectors, edges, bits, CLOCK_PERIOD)
            streams.append((instants, codes))
        sample_times, samples, owners = capture.interleave(streams)
        first = capture.first_sample_after(sample_times, timing["first_sample"] - SAMPLE / 2)
        words = capture.pack_words(capture.to_samples(samples), start=first)
        if len(words) < 2:
            raise spice.SpiceError(f"only {len(words)} whole words captured")
        codes = (np.concatenate(words[:2]) + 7) // 2
        # The model words sample at the comparators' aperture, as the AMI model does, so that their phase is
        # the one the lane's own codes show. The aperture is measured on the centre comparator's own tap,
        # whose pulse lags the ADC input's and at slow is also wider, so the model words take the tap's pulse.
        instant = sample_times[first] + getattr(self, "aperture", 0.0)
        pulse, peak = self.priming_pulse(int(owners[first]), trained["pulse"], timing["t_peak"])
        after_peak = ((instant - timing["data_start"] - peak) / UI) % 1.0
        first_bit = int(np.floor((instant - timing["data_start"] - peak) / UI))
        prime, model_word, ahead = model_words(pulse, trained["thresholds"], after_peak, int(owners[first]),
                                               first_bit=first_bit)
        decisions, y_mv, phases = rtl_decide(codes, trained["alpha"], trained["s_ave"], prime=prime)
        model_phases = model_phase(prime, model_word, trained["alpha"], trained["s_ave"])
        compared = measure.compare_with_sent(decisions, y_mv, self.sent, LEAD_IN)
        demux = self.demux_check(times, vectors, streams[0], timing)
        margins = self.capture_margins(times, vectors, streams[0][0][0])
        start_phase = ((sample_times[first] - timing["data_start"] - timing["t_peak"]) / UI) % 0.5
        return {**compared, **margins, "first_word_phi": phases[0], "model_first_word_phi": model_phases,
                "demux_mismatches": len(demux["mismatches"]), "demux_compared": demux["compared"],
                "start_phase_ui": start_phase, "decisions": decisions, "y_mv": y_mv, "codes": codes,
                "first_sample": float(sample_times[first]), "first_adc": int(owners[first]),
                "prime_bits": ahead, "prime_samples": prime.size}

    def priming_pulse(self, adc_index, input_pulse, input_peak):
        """The link-model pulse on an ADC's centre comparator tap and the time of its peak, or the ADC
        input's without taps."""
        if self.behavioural:
            return input_pulse, input_peak
        frequency, vectors = capture.read_wrdata(self.folder / "ac.txt", list(self.ac_pairs()), complex_values=True)
        tap = vectors[f"vtap{adc_index}3"]
        times, wave = self.pulse((frequency.real, tap))
        return linkmodel.pulse_from_response(frequency.real, tap, swing_mv=800.0), float(times[np.argmax(wave)])

    # AMI AGREEMENT
    def ami_agreement(self, result, timing, trained, thresholds):
        """The AMI model's inner eye on this lane's channel, front end, thresholds, start phase and bits."""
        path = self.folder / "ac.txt"
        if not path.is_file():
            raise ami.AmiError(f"{path} is missing, so the AMI model has no channel or front end")
        frequency, vectors = capture.read_wrdata(path, list(self.ac_pairs()), complex_values=True)
        taps = None
        if not self.behavioural:
            taps = np.array([[vectors[f"vtap{a}{k}"] for k in range(7)] for a in range(4)])
        eye = ami.lane_eye(frequency.real, vectors["vpad"], vectors["vadc0"], thresholds, trained["alpha_mv"],
                           trained["s_ave_mv"], self.sent,
                           first_sample_ui=(result["first_sample"] - timing["data_start"]) / UI,
                           decided=len(result["decisions"]), ppm=PPM, lead_in=LEAD_IN,
                           first_adc=result["first_adc"], latency=DECISION_LATENCY, taps=taps,
                           aperture_s=getattr(self, "aperture", 0.0), prime_bits=result.get("prime_bits"),
                           prime_samples=result.get("prime_samples", 0))
        eye["error_pct"] = ami.eye_error_pct(eye["inner_eye_mv"], result["inner_eye_mv"])
        return eye

    def capture_margins(self, times, vectors, start):
        """Setup and hold of ADC 0's encoder outputs at the first 1:2's capture edges."""
        keep = times >= start
        pairs = [(vectors[f"v(xlane.a0b{j}p)"][keep], vectors[f"v(xlane.a0b{j}n)"][keep]) for j in range(3)]
        plus, minus = self.capture_clock()
        setup, hold = capture.capture_margins(times[keep], vectors[f"v({plus})"][keep],
                                              vectors[f"v({minus})"][keep], pairs)
        return {"capture_setup_ps": setup * 1e12, "capture_hold_ps": hold * 1e12}

    def demux_check(self, times, vectors, adc0, timing):
        edges = capture.rising_edges(times, vectors["v(xlane.rtp)"], vectors["v(xlane.rtn)"])
        edges = edges[edges > adc0[0][0]]
        outputs = []
        for i in range(2):
            bits = [f"v(xlane.d{j}q{i}" for j in range(3)]
            outputs.append(read_on_edges(times, vectors, edges, bits, 2 * CLOCK_PERIOD)[1])
        instants, codes = adc0
        return capture.check_demux(codes, outputs[0], outputs[1])


def aperture(times, vectors, expected):
    """Instant after ADC 0's clock edge at which its centre comparator samples its own tap.

    expected holds an estimate of the clock edge of each step of the sweep. Each step crosses
    zero on the tap at some instant against its clock edge. Steps that cross before the
    comparator samples are decided high and later ones low, and the aperture lies between the
    latest high and the earliest low.
    """
    edges = capture.rising_edges(times, vectors[f"v({ADC0_PINS[0]})"], vectors[f"v({ADC0_PINS[1]})"])
    tap = vectors[f"v({CENTRE_TAP[0]})"] - vectors[f"v({CENTRE_TAP[1]})"]
    decision = vectors[f"v({CENTRE_DECISION[0]})"] - vectors[f"v({CENTRE_DECISION[1]})"]
    crossings = capture.rising_edges(times, tap, np.zeros_like(tap))
    if edges.size == 0:
        raise spice.SpiceError("ADC 0's clock has no edge in the aperture sweep")
    offsets, decided = [], []
    for estimate in expected:
        edge = edges[np.argmin(np.abs(edges - estimate))]
        if abs(edge - estimate) > CLOCK_PERIOD / 4 or edge + CLOCK_PERIOD / 3 > times[-1]:
            raise spice.SpiceError(f"no clock edge of ADC 0 near {estimate * 1e9:.4f} ns")
        near = crossings[np.abs(crossings - edge) < CLOCK_PERIOD / 2]
        if near.size != 1:
            raise spice.SpiceError(f"the centre tap crosses zero {near.size} times about the clock edge at "
                                   f"{edge * 1e9:.4f} ns")
        offsets.append(near[0] - edge)
        decided.append(np.interp(edge + CLOCK_PERIOD / 3, times, decision) > 0)
    return aperture_from(np.array(offsets), np.array(decided))


def aperture_from(offsets, decided):
    """Aperture from tap crossings against their clock edges and the decisions they got."""
    offsets = np.asarray(offsets, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if offsets.size < 4 or offsets.shape != decided.shape:
        raise spice.SpiceError(f"{offsets.size} aperture steps, too few to place the aperture")
    if decided.all() or not decided.any():
        raise spice.SpiceError("every aperture step was decided alike, so the aperture lies outside the sweep")
    latest_high = offsets[decided].max()
    earliest_low = offsets[~decided].min()
    if latest_high >= earliest_low:
        raise spice.SpiceError(f"aperture steps decided out of order: high at {latest_high * 1e12:.1f} ps, "
                               f"low at {earliest_low * 1e12:.1f} ps")
    return float((latest_high + earliest_low) / 2)


def with_solver(control, solver, newton_first=False):
    """Control lines with the solver's options ahead.

    The first Newton try at the lane's operating point fails on the self-heating limiter's NaN,
    so a KLU deck without a nodeset skips it (option noopiter) and starts at gmin stepping.
    """
    if solver != "klu":
        return control
    return "option klu\n" + ("" if newton_first else "option noopiter\n") + control


def solve(deck_for, folder, name):
    """Run deck_for("klu"), and deck_for("sparse") where KLU fails; returns the log and the solver."""
    try:
        return spice.run(deck_for("klu"), folder, name), "klu"
    except spice.SpiceError as error:
        first = str(error)
    try:
        return spice.run(deck_for("sparse"), folder, name + "_sparse"), "sparse"
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{name} failed with KLU ({first}) and with the sparse solver ({error})") from None


def rtl_decide(codes, alpha, s_ave, prime=None):
    """Decisions, decision values (mV) and PHI of each word (1/128 UI) of captured codes 0..7 by the RTL.

    Coefficients are in Q.14. `prime` holds model words (x values) that run ahead of the codes.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or codes.size % backend.WORD_SAMPLES:
        raise spice.SpiceError(f"codes must be whole words of {backend.WORD_SAMPLES} samples")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > 7:
        raise spice.SpiceError("codes must be integers 0..7")
    x = (2 * codes.astype(np.int64) - 7).reshape(-1, backend.WORD_SAMPLES)
    decisions, y, phases = rtl.decide_primed(prime, x, alpha, s_ave)
    return decisions, y / float(1 << backend.EYE_FRAC) * backend.UNIT_MV, phases


def model_words(pulse, thresholds_mv, after_peak_ui, first_adc, ppm=PPM, words=PRIME_WORDS, seed=0x35,
                first_bit=0):
    """Model words that end one sample ahead of the lane's first captured sample, the word after them, and
    the bits that a wave must carry ahead of the lane's bit 0 to meet the same samples.

    The samples keep the lane's sampling offset and fall after the pulse peak as the lane's do, so the
    word after them starts at the lane's start phase. The bits are the model's own PRBS7, not the lane's.
    The lane's first sample follows the peak of its bit first_bit, and the bits ahead are 0 or 1.
    """
    count = (words + 1) * WORD_SAMPLES
    step = 0.5 / (1.0 + ppm * 1e-6)
    peak = pulse.start_ui + int(np.argmax(pulse.values_mv)) / pulse.oversample
    # A whole number of UI, so that the word after the priming meets its bit at the lane's phase.
    lead = int(np.ceil(pulse.stop_ui - pulse.start_ui)) + 2 + int(np.ceil(words * WORD_SAMPLES * step))
    tau = lead + peak + after_peak_ui + (np.arange(count) - words * WORD_SAMPLES) * step
    sent = linkmodel.prbs7(int(tau[-1]) + 8, seed=seed)
    x = linkmodel.quantise(linkmodel.waveform(sent, pulse, tau), thresholds_mv,
                           first=(first_adc - words * WORD_SAMPLES) % 4).reshape(-1, WORD_SAMPLES)
    ahead = (sent[:lead - int(first_bit)] > 0).astype(np.int8)
    return x[:words], x[words], ahead


def model_phase(prime, word, alpha, s_ave):
    """PHI of the four quarters (1/128 UI) that the C++ back end gives the model word after the priming."""
    with backend.Backend(freeze=True, alpha_init=alpha, s_ave_init=s_ave) as engine:
        for samples in prime:
            engine.process(samples)
        return np.array(engine.process(word).phi, dtype=np.int32)


def headroom(devices, voltages, tail_bias):
    """Highest Vce of any transistor, and lowest Vce of the tails whose base is on tail_bias."""
    vce = {device.name: node_voltage(voltages, device.collector) - node_voltage(voltages, device.emitter)
           for device in devices}
    if not vce:
        raise spice.SpiceError("no transistor to judge")
    tails = {device.name: vce[device.name] for device in devices if device.base == tail_bias}
    if not tails:
        raise spice.SpiceError(f"no tail transistor on {tail_bias}")
    worst_at, worst = measure.worst_vce(vce)
    tail_at, tail = measure.lowest_tail(tails)
    return worst, worst_at, tail, tail_at


def read_print_all(path):
    """Node voltages from ngspice's 'print all' listing of an operating point."""
    voltages = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if name.endswith("#branch"):
            continue
        voltages[name] = float(parts[1])
    if not voltages:
        raise spice.SpiceError(f"{path} lists no node voltage")
    return voltages


def node_voltage(voltages, name):
    if name in ("0", "gnd"):
        return 0.0
    if name not in voltages:
        raise spice.SpiceError(f"no operating-point voltage for {name}")
    return voltages[name]


def read_on_edges(times, vectors, edges, bits, period, swing=0.3):
    """Codes held between clock edges, each read half a period after its update.

    The update delay is the median delay from a clock edge to the bit transitions that follow
    it, so the read lands mid-code whatever the block's clock-to-output delay. Each code is
    returned with the instant of the edge that sampled it.
    """
    changes = []
    for name in bits:
        plus, minus = vectors[name + "p)"], vectors[name + "n)"]
        changes.extend(capture.rising_edges(times, plus, minus))
        changes.extend(capture.rising_edges(times, minus, plus))
    changes = np.sort(np.array(changes))
    if len(changes) < 8 or len(edges) < 4:
        raise spice.SpiceError(f"too few transitions on {bits[0]}... to place the read instants")
    index = np.searchsorted(edges, changes) - 1
    valid = index >= 0
    delay = float(np.median(changes[valid] - edges[index[valid]]))
    if not 0 <= delay < period:
        raise spice.SpiceError(f"update delay {delay * 1e12:.1f} ps is outside one period")
    reads = edges + delay + period / 2
    keep = reads < times[-1]
    codes = capture.read_codes(times, [vectors[name + "p)"] for name in bits],
                               [vectors[name + "n)"] for name in bits], reads[keep], swing)
    return edges[keep], codes
