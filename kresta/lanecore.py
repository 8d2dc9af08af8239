from pathlib import Path

import numpy as np

from kresta import spice, netlist, prbs, sources, capture, linkmodel, measure

ROOT = Path(__file__).resolve().parents[1]

UI = 62.5e-12
SAMPLE = UI / 2
CLOCK_PERIOD = 2 * UI
PPM = 200.0
PAD = "150f"
WORD_SAMPLES = 256
LEAD_IN = 8
MAX_STEP = "2p"
CLOCK_START = -sources.EDGE_TIME / 2
SUPPLIES = ["vcc_bias", "vcc_fe", "vcc_ck", "vcc_adc", "vcc_div", "vcc_dmx"]
LANE_INSTANCE = ("Xlane rxp rxn ckip ckin ckqp ckqn vcc_bias vcc_fe vcc_ck vcc_adc "
                 "vcc_div vcc_dmx 0 rx_lane")
NOMINAL_THRESHOLDS = [-150.0, -100.0, -50.0, 0.0, 50.0, 100.0, 150.0]
# The encoder's two Gray flip-flops put each code two clock periods behind its sampling edge.
ENCODER_LATENCY = 2

CAPTURED = (
    [f"xlane.k{k}{s}" for k in range(4) for s in "pn"]
    + [f"xlane.a{k}b{j}{s}" for k in range(4) for j in range(3) for s in "pn"]
    + [f"xlane.d{j}q{i}{s}" for j in range(3) for i in range(2) for s in "pn"]
    + ["xlane.rtp", "xlane.rtn", "xlane.o0p", "xlane.o0n"]
)


class Lane:
    def __init__(self, folder, vdd, behavioural=False, seed=1):
        self.folder = Path(folder)
        self.vdd = vdd
        self.behavioural = behavioural
        self.seed = seed
        self.clock_cm = vdd - 1.0
        self.clock_swing = 0.5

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

    def deck(self, title, body, control):
        return "\n".join([
            title,
            ".include header.spice",
            ".include cells.spice",
            ".include ch14.sp",
            self.supplies(),
            self.front(),
            self.clock_inputs(),
            LANE_INSTANCE,
            ".include lane_nodeset.sp" if (self.folder / "lane_nodeset.sp").exists() else "",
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
    # One ngspice session solves the operating point and runs the ac sweep from it, because a
    # second deck started from a nodeset can take as long again to converge at the slow corner.
    def operating_point(self, cells_text, step=80e6, top=32e9):
        cm = self.guess_driver_cm()
        body = "\n".join([f"Vdrvp drvp 0 dc {cm} ac 0.5", f"Vdrvn drvn 0 dc {cm} ac -0.5",
                          self.static_clocks()])
        points = int(round(top / step))
        control = "\n".join([
            "op",
            "print all > op.txt",
            "wrnodev lane_op.ic",
            f"ac lin {points} {step} {top}",
            "let h = v(xlane.o0p)-v(xlane.o0n)",
            "let hr = real(h)",
            "let hi = imag(h)",
            "set wr_singlescale",
            "wrdata response.txt hr hi",
        ])
        log = spice.run(self.deck("kresta lane operating point", body, control), self.folder,
                        "operating_point")
        self.response_grid = (points, step)
        voltages = read_print_all(self.folder / "op.txt")
        devices = netlist.transistors(cells_text, LANE_INSTANCE)
        self.devices = devices
        self.write_nodeset(self.folder / "lane_op.ic", self.folder / "lane_nodeset.sp")
        if not devices and not self.behavioural:
            raise spice.SpiceError("no npn13G2 found in the lane")
        if devices:
            worst, worst_at, tail, tail_at = headroom(devices, voltages, "xlane.vbn")
        else:
            worst = tail = float("nan")
            worst_at = tail_at = "none (behavioural)"
        vterm = voltages.get("xlane.xfe.vterm")
        if vterm is not None and abs(vterm - cm) > 0.02:
            raise spice.SpiceError(f"driver common mode {cm:.3f} V is off VTERM {vterm:.3f} V")
        return {"vce_max": worst, "vce_max_at": worst_at, "tail_min": tail, "tail_min_at": tail_at,
                "log": log}

    def guess_driver_cm(self):
        # the front end's termination divider sits at 0.76 vcc
        return 0.76 * self.vdd

    def linear_response(self):
        """Driver open-circuit differential voltage to ADC 0's input, through channel, pads and front end."""
        points, step = self.response_grid
        data = np.loadtxt(self.folder / "response.txt")
        if data.ndim != 2 or data.shape[0] != points or data.shape[1] < 3:
            raise spice.SpiceError(f"response.txt has shape {data.shape}, expected {points} rows")
        frequency = data[:, 0]
        if not np.allclose(np.diff(frequency), step, rtol=1e-6):
            raise spice.SpiceError("response frequencies are not on the expected grid")
        return frequency, data[:, 1] + 1j * data[:, 2]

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
        # is placed so that ADC 0's samples fall a quarter UI after the eye centre.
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
    def train(self, response, thresholds, words=400):
        """Adapt alpha[0..7] and S_AVE on the link model with this corner's response and thresholds."""
        frequency, h = response
        pulse = linkmodel.pulse_from_response(frequency, h, swing_mv=800.0)
        result = linkmodel.run_link(pulse, words=words, thresholds_mv=np.tile(thresholds, (4, 1)),
                                    ppm=PPM, start_phase_ui=0.25, seed=self.seed)
        if result.errors:
            raise spice.SpiceError(f"link model made {result.errors} errors while adapting")
        return {"alpha": result.final_alpha_mv, "s_ave": result.final_s_ave_mv,
                "model_errors": result.errors, "model_bits": result.bits_compared,
                "alpha_trace": result.alpha_mv, "s_ave_trace": result.s_ave_mv}

    # THRESHOLDS
    def thresholds(self):
        if self.behavioural:
            return np.array(NOMINAL_THRESHOLDS)
        return self.measured_thresholds()

    def measured_thresholds(self):
        """The seven thresholds of a flash ADC at this corner, referred to its input, in mV."""
        deck = (ROOT / "benches/unit/adc_thresholds.sp").read_text()
        log = spice.run(deck, self.folder, "thresholds")
        names = [f"th_{k}" for k in range(1, 8)]
        found = spice.values(log, names)
        thresholds = np.array([found[name] for name in names])
        if np.any(np.diff(thresholds) <= 0):
            raise spice.SpiceError(f"thresholds do not rise: {thresholds}")
        if np.max(np.abs(thresholds - NOMINAL_THRESHOLDS)) > 25.0:
            raise spice.SpiceError(f"thresholds more than half an LSB from nominal: {thresholds}")
        return thresholds

    # CLOCK DELAY
    def clock_delay(self):
        """Delay from the bench I clock's rising crossing to ADC 0's comparator clock pins."""
        period = CLOCK_PERIOD / (1 + PPM * 1e-6)
        stop = 20 * period
        cm = self.guess_driver_cm()
        body = "\n".join([f"Vdrvp drvp 0 {cm}", f"Vdrvn drvn 0 {cm}",
                          self.clock_sources(first_edge=CLOCK_START, stop=stop)])
        control = "\n".join([
            "option klu",
            f"tran 1p {stop} 0 1p",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata clock_delay.txt v(ckip_s) v(ckin_s) v(xlane.k0p) v(xlane.k0n)",
        ])
        spice.run(self.deck("kresta lane clock delay", body, control), self.folder, "clock_delay")
        times, vectors = capture.read_wrdata(self.folder / "clock_delay.txt")
        source = capture.rising_edges(times, vectors["v(ckip_s)"], vectors["v(ckin_s)"])
        pins = capture.rising_edges(times, vectors["v(xlane.k0p)"], vectors["v(xlane.k0n)"])
        # the clock inputs are AC-coupled, so only edges after their offset has decayed count
        source = source[source > stop - 6 * period]
        delays = [pins[pins > edge][0] - edge for edge in source if np.any(pins > edge)]
        if len(delays) < 3:
            raise spice.SpiceError("clock delay run gave too few edges")
        delay = float(np.median(delays))
        if np.ptp(delays) > 2e-12:
            raise spice.SpiceError(f"clock delay not settled: {np.ptp(delays) * 1e12:.1f} ps spread")
        return delay

    def clock_sources(self, first_edge, stop):
        period = sources.clock_period(ppm=PPM)
        text = ""
        for name, delay in (("i", 0.0), ("q", period / 4)):
            text += sources.clock_pwl(f"vc{name}", stop, self.clock_swing, self.clock_cm,
                                      delay=first_edge + delay, ppm=PPM,
                                      positive=f"ck{name}p_s", negative=f"ck{name}n_s")
        return text

    # TRANSIENT
    # The operating point is solved once with the default sparse solver, which converges where
    # KLU does not, and every later deck starts from it as a nodeset on the HBT terminals (KLU
    # refuses a nodeset on a device's internal nodes). KLU runs the transient about 2.4 times
    # faster.
    def transient(self, timing):
        stop = timing["stop"]
        bits = prbs.prbs7(int(stop / UI) + 8, seed=0x7F)
        cm = self.guess_driver_cm()
        body = "\n".join([sources.data_pwl(bits, start=timing["data_start"], idle=0, vcm=cm),
                          self.clock_sources(first_edge=timing["clock_start"], stop=stop)])
        control = "\n".join([
            "option klu",
            f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata lane.txt " + " ".join(f"v({name})" for name in CAPTURED),
        ])
        spice.run(self.deck("kresta lane", body, control), self.folder, "lane")
        self.sent = bits
        return capture.read_wrdata(self.folder / "lane.txt")

    def write_nodeset(self, source, target):
        terminals = set()
        for device in self.devices:
            terminals.update((device.collector, device.base, device.emitter))
        lines = []
        for line in Path(source).read_text().splitlines():
            if line.startswith(".ic v("):
                name = line[len(".ic v("):line.index(")")]
                if name in terminals:
                    lines.append(".nodeset" + line[3:])
        if self.devices and not lines:
            raise spice.SpiceError(f"{source} holds no HBT terminal voltage")
        Path(target).write_text("\n".join(lines) + "\n")

    # DECISION
    def decide(self, table, timing, trained):
        times, vectors = table
        streams = []
        for k in range(4):
            edges = capture.rising_edges(times, vectors[f"v(xlane.k{k}p)"], vectors[f"v(xlane.k{k}n)"])
            bits = [f"v(xlane.a{k}b{j}" for j in range(3)]
            edges = edges[edges > timing["first_sample"] - 4 * CLOCK_PERIOD]
            instants, codes = read_on_edges(times, vectors, edges, bits, CLOCK_PERIOD,
                                            latency=ENCODER_LATENCY)
            streams.append((instants, codes))
        sample_times, samples, _ = capture.interleave(streams)
        first = capture.first_sample_after(sample_times, timing["first_sample"] - SAMPLE / 2)
        words = capture.pack_words(capture.to_samples(samples), start=first)
        if len(words) < 2:
            raise spice.SpiceError(f"only {len(words)} whole words captured")
        codes = (np.concatenate(words[:2]) + 7) // 2
        decisions, y_mv, eye = linkmodel.decide_codes(codes, trained["alpha"], trained["s_ave"],
                                                      skip_bits=LEAD_IN + 7)
        received = [1 if d > 0 else 0 for d in decisions]
        check = prbs.check_prbs7(received, lead_in=LEAD_IN)
        demux = self.demux_check(times, vectors, streams[0], timing)
        setup, hold = self.capture_margins(times, vectors, timing)
        start_phase = ((sample_times[first] - timing["data_start"] - timing["t_peak"]) / UI) % 0.5
        return {"errors": check.errors, "bits_counted": check.bits_counted,
                "lead_in_bits": check.lead_in_bits, "inverted": check.inverted, "inner_eye_mv": eye,
                "demux_mismatches": len(demux["mismatches"]), "demux_compared": demux["compared"],
                "capture_setup": setup, "capture_hold": hold,
                "start_phase_ui": start_phase, "decisions": decisions, "y_mv": y_mv, "codes": codes}

    def capture_margins(self, times, vectors, timing):
        """Setup and hold of ADC 0's code at its first 1:2, which captures on both edges of
        the retimed clock."""
        start = timing["first_sample"]
        edges = capture.crossings(times, vectors["v(xlane.rtp)"], vectors["v(xlane.rtn)"])
        changes = np.concatenate([capture.crossings(times, vectors[f"v(xlane.a0b{j}p)"],
                                                    vectors[f"v(xlane.a0b{j}n)"]) for j in range(3)])
        return capture.setup_hold(changes[changes > start], edges[edges > start - CLOCK_PERIOD])

    def demux_check(self, times, vectors, adc0, timing):
        edges = capture.rising_edges(times, vectors["v(xlane.rtp)"], vectors["v(xlane.rtn)"])
        edges = edges[edges > adc0[0][0]]
        outputs = []
        for i in range(2):
            bits = [f"v(xlane.d{j}q{i}" for j in range(3)]
            outputs.append(read_on_edges(times, vectors, edges, bits, 2 * CLOCK_PERIOD)[1])
        instants, codes = adc0
        return capture.check_demux(codes, outputs[0], outputs[1])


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


def read_on_edges(times, vectors, edges, bits, period, swing=0.3, latency=0):
    """Codes held between clock edges, each read half a period after its update.

    The update delay is the median delay from a clock edge to the bit transitions that follow
    it, so the read lands mid-code whatever the block's clock-to-output delay. That delay is
    known only to within a period, so a block whose output follows its sampling edge by whole
    periods more gives them as latency. Each code is returned with the instant of the edge
    that sampled it.
    """
    if isinstance(latency, bool) or not isinstance(latency, int) or latency < 0:
        raise spice.SpiceError(f"latency must be a whole number of periods, got {latency!r}")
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
    keep[:latency] = False
    codes = capture.read_codes(times, [vectors[name + "p)"] for name in bits],
                               [vectors[name + "n)"] for name in bits], reads[keep], swing)
    return edges[np.nonzero(keep)[0] - latency], codes
