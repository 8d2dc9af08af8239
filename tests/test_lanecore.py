import numpy as np
import pytest

from kresta import lanecore, netlist, spice

UI = lanecore.UI
PERIOD = lanecore.CLOCK_PERIOD

CELLS = """
.subckt pair a b out vcc vss bias
XQ1 out a tail vss npn13G2 Nx=1
XQ2 vcc b tail vss npn13G2 Nx=1
XQt tail bias e vss npn13G2 Nx=1
XRe e vss vss rppd w=1e-6 l=1.5e-6
.ends
.subckt top in1 in2 vcc vss
Xb vcc vss bn bias_block
Xp in1 in2 o vcc vss bn pair
.ends
.subckt bias_block vcc vss vbn
XR vcc vbn vss rppd w=1e-6 l=10e-6
XQd vbn vbn vss vss npn13G2 Nx=1
.ends
"""


# NETLIST FLATTENING
def test_transistors_flatten_to_ngspice_names():
    devices = netlist.transistors(CELLS, "Xtop p n supply 0 top")
    names = {device.name: device for device in devices}
    assert set(names) == {"xtop.xb.xqd", "xtop.xp.xq1", "xtop.xp.xq2", "xtop.xp.xqt"}
    assert names["xtop.xp.xq1"].collector == "xtop.o"
    assert names["xtop.xp.xq1"].base == "p"
    assert names["xtop.xp.xq2"].collector == "supply"
    assert names["xtop.xp.xqt"].base == "xtop.bn"
    assert names["xtop.xp.xqt"].emitter == "xtop.xp.e"
    assert names["xtop.xb.xqd"].emitter == "0"


def test_transistors_reject_wrong_port_count_and_unknown_cell():
    with pytest.raises(ValueError):
        netlist.transistors(CELLS, "Xtop p n supply top")
    with pytest.raises(ValueError):
        netlist.transistors(CELLS, "Xtop p n supply 0 nothing")
    with pytest.raises(ValueError):
        netlist.transistors(".subckt open a\nXQ a a a a npn13G2\n", "X1 n open")


# OPERATING POINT
def test_print_all_listing(tmp_path):
    listing = tmp_path / "op.txt"
    listing.write_text("a = 1.000000e+00\nx1.mid = 3.3e-01\nv1#branch = -3.3e-04\n")
    voltages = lanecore.read_print_all(listing)
    assert voltages == {"a": 1.0, "x1.mid": 0.33}
    assert lanecore.node_voltage(voltages, "0") == 0.0
    with pytest.raises(spice.SpiceError):
        lanecore.node_voltage(voltages, "x1.gone")
    listing.write_text("nothing here\n")
    with pytest.raises(spice.SpiceError):
        lanecore.read_print_all(listing)


def test_headroom_picks_worst_in_both_orders():
    devices = netlist.transistors(CELLS, "Xtop p n supply 0 top")
    voltages = {"xtop.o": 2.0, "p": 1.5, "supply": 2.5, "n": 1.5, "xtop.xp.tail": 0.7,
                "xtop.bn": 0.93, "xtop.xp.e": 0.11}
    worst, worst_at, tail, tail_at = lanecore.headroom(devices, voltages, "xtop.bn")
    assert worst == pytest.approx(1.8) and worst_at == "xtop.xp.xq2"
    assert tail == pytest.approx(0.59) and tail_at == "xtop.xp.xqt"
    reordered = lanecore.headroom(list(reversed(devices)), voltages, "xtop.bn")
    assert reordered == (worst, worst_at, tail, tail_at)
    voltages["xtop.o"] = 2.6
    assert lanecore.headroom(devices, voltages, "xtop.bn")[1] == "xtop.xp.xq1"
    with pytest.raises(spice.SpiceError):
        lanecore.headroom(devices, voltages, "no_such_bias")
    del voltages["xtop.xp.e"]
    with pytest.raises(spice.SpiceError):
        lanecore.headroom(devices, voltages, "xtop.bn")


# CODE READS
def clocked_codes(codes, delay, step=0.5e-12, swing=0.3, first_edge=100e-12):
    """A clock and three CML bits that change `delay` after each rising edge."""
    count = len(codes)
    stop = first_edge + (count + 1) * PERIOD
    times = np.arange(0.0, stop, step)
    clock = np.sin(2 * np.pi * (times - first_edge) / PERIOD)
    vectors = {"v(ckp)": 1.0 + 0.2 * clock, "v(ckn)": 1.0 - 0.2 * clock}
    index = np.clip(np.floor((times - first_edge - delay) / PERIOD).astype(int), 0, count - 1)
    held = np.array(codes)[index]
    for bit in range(3):
        level = np.where((held >> bit) & 1, 1.0, -1.0)
        edges = np.convolve(level, np.ones(20) / 20, mode="same")  # 10 ps edges
        vectors[f"v(b{bit}p)"] = 2.35 + swing / 2 * edges
        vectors[f"v(b{bit}n)"] = 2.35 - swing / 2 * edges
    return times, vectors


def test_codes_read_mid_hold_whatever_the_delay():
    codes = [0, 7, 3, 4, 1, 6, 2, 5, 5, 0, 7, 1]
    for delay in (20e-12, 60e-12, 100e-12):
        times, vectors = clocked_codes(codes, delay)
        edges = np.array([t for t in np.arange(100e-12, times[-1], PERIOD)])
        instants, read = lanecore.read_on_edges(times, vectors, edges,
                                                [f"v(b{bit}" for bit in range(3)], PERIOD)
        assert list(read[1:len(codes) - 1]) == codes[1:len(codes) - 1]
        assert np.allclose(instants, edges[:len(instants)])


def test_swapped_bit_pair_reads_inverted_code():
    codes = [0, 7, 3, 4, 1, 6, 2, 5]
    times, vectors = clocked_codes(codes, 40e-12)
    vectors["v(b0p)"], vectors["v(b0n)"] = vectors["v(b0n)"], vectors["v(b0p)"]
    edges = np.arange(100e-12, times[-1], PERIOD)
    _, read = lanecore.read_on_edges(times, vectors, edges, [f"v(b{bit}" for bit in range(3)], PERIOD)
    assert list(read[1:7]) == [code ^ 1 for code in codes[1:7]]


def test_too_few_transitions_fail():
    times, vectors = clocked_codes([3] * 8, 40e-12)
    edges = np.arange(100e-12, times[-1], PERIOD)
    with pytest.raises(spice.SpiceError):
        lanecore.read_on_edges(times, vectors, edges, [f"v(b{bit}" for bit in range(3)], PERIOD)


# TIMING
def test_timing_puts_first_sample_a_quarter_ui_after_the_peak(tmp_path):
    lane = lanecore.Lane(tmp_path, 2.5)
    frequency = np.arange(1, 401) * 80e6
    delay = 1.5e-9
    response = (frequency, 0.2 * np.exp(-(frequency / 10e9) ** 2 - 2j * np.pi * frequency * delay))
    timing = lane.timing(response, clock_delay=16e-12)
    # a delayed Gaussian low-pass keeps the pulse symmetric about the bit's centre
    assert timing["t_peak"] == pytest.approx(delay + UI / 2, abs=1e-12)
    assert timing["first_sample"] - timing["data_start"] == pytest.approx(timing["t_peak"] + UI / 4)
    period = lanecore.sources.clock_period(ppm=lanecore.PPM)
    cycles = (timing["first_sample"] - 16e-12 - lanecore.CLOCK_START) / period
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert timing["data_start"] >= 100e-12


# PRINTED VALUES
def test_printed_values_must_be_there_and_finite():
    log = "th_1 = -150.3\nth_2 = 1e500\nth_3 = nan\nth_1 = -150.1\n"
    assert spice.values(log, ["th_1"]) == {"th_1": -150.1}
    for name in ("th_2", "th_3", "th_4"):
        with pytest.raises(spice.SpiceError):
            spice.values(log, [name])


# SOLVER FALLBACK
def test_klu_failure_falls_back_to_the_sparse_solver(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name, timeout=3600):
        decks.append((name, deck))
        if "option klu" in deck:
            raise spice.SpiceError("op: iteration limit reached")
        return "done"

    monkeypatch.setattr(spice, "run", fake_run)
    log, solver = lanecore.solve(lambda s: lanecore.with_solver("op", s), tmp_path, "point")
    assert (log, solver) == ("done", "sparse")
    assert [name for name, _ in decks] == ["point", "point_sparse"]
    assert "option klu" not in decks[1][1]


def test_klu_is_kept_where_it_converges_and_both_failing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, timeout=3600: "fine")
    assert lanecore.solve(lambda s: lanecore.with_solver("op", s), tmp_path, "point") == ("fine", "klu")

    def broken(deck, folder, name, timeout=3600):
        raise spice.SpiceError("no convergence")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SpiceError, match="KLU .* sparse"):
        lanecore.solve(lambda s: lanecore.with_solver("op", s), tmp_path, "point")


def test_transient_retries_from_the_nodeset(tmp_path, monkeypatch):
    lane = lanecore.Lane(tmp_path, 2.5)
    (tmp_path / lanecore.NODESET_FILE).write_text(".nodeset v(xlane.vbn)=0.9\n")
    decks = []

    def fake_run(deck, folder, name, timeout=3600):
        decks.append(deck)
        if f".include {lanecore.NODESET_FILE}" not in deck:
            raise spice.SpiceError("tran: timestep too small")
        (tmp_path / "lane.txt").write_text("time v(a)\n0 1\n1e-12 1\n")
        return "done"

    monkeypatch.setattr(spice, "run", fake_run)
    timing = {"stop": 2e-9, "data_start": 200e-12, "clock_start": lanecore.CLOCK_START}
    lane.transient(timing)
    assert len(decks) == 2 and lane.transient_start == "lane_nodeset"
    assert all(".save v(xlane.rtp)" in deck.replace("\n", " ") or "v(xlane.rtp)" in deck for deck in decks)
    assert all("v(xlane.xd0.clkp) v(xlane.xd0.clkn)" in deck for deck in decks)
    # the first try starts only the bias block and the demultiplexer clocks near their working state
    nodesets = [line for line in decks[0].splitlines() if line.startswith(".nodeset")]
    assert nodesets == [spice.bias_start("xlane.xbias"), lane.demux_start()]
    assert lanecore.NODESET_FILE not in decks[0]
    assert "v(xlane.xd2.clkn)=1.5 " in nodesets[1] + " "
    assert "v(xlane.xbias.ref)=1.2" in nodesets[0]
    assert all("option klu" in deck for deck in decks)


def test_transient_falls_back_to_the_sparse_solver_and_fails_loudly(tmp_path, monkeypatch):
    lane = lanecore.Lane(tmp_path, 2.5)
    timing = {"stop": 2e-9, "data_start": 200e-12, "clock_start": lanecore.CLOCK_START}
    names = []

    def broken(deck, folder, name, timeout=3600):
        names.append(name)
        raise spice.SpiceError("tran: timestep too small")

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(spice.SpiceError, match="every way"):
        lane.transient(timing)
    assert names == ["lane"]
    (tmp_path / lanecore.NODESET_FILE).write_text(".nodeset v(xlane.vbn)=0.9\n")
    names.clear()
    with pytest.raises(spice.SpiceError):
        lane.transient(timing)
    assert names == ["lane", "lane_nodeset", "lane_sparse"]
    # a run writes its deck as NAME.sp, which must never overwrite the nodeset it includes
    assert all(f"{name}.sp" != lanecore.NODESET_FILE for name in names)


# CAPTURE TIMING
def test_capture_margins_read_adc0_encoder_and_retimed_clock(tmp_path):
    from test_capture import capture_case, spread
    times, clock_p, clock_n, pairs = capture_case(spread)
    vectors = {"v(xlane.xd0.clkp)": clock_p, "v(xlane.xd0.clkn)": clock_n}
    for bit, (plus, minus) in enumerate(pairs):
        vectors[f"v(xlane.a0b{bit}p)"], vectors[f"v(xlane.a0b{bit}n)"] = plus, minus
    margins = lanecore.Lane(tmp_path, 2.5).capture_margins(times, vectors, 100e-12)
    assert margins["capture_setup_ps"] == pytest.approx(40.0, abs=0.3)
    assert margins["capture_hold_ps"] == pytest.approx(30.0, abs=0.3)

    # a behavioural demux_cml has no coupling, so the retimer's output stands in
    behavioural = lanecore.Lane(tmp_path, 2.5, behavioural=True)
    behavioural.voltages = {"xlane.rtp": 1.3, "xlane.k0p": 1.3}
    assert behavioural.capture_clock() == ("xlane.rtp", "xlane.rtn")
    assert behavioural.adc0_clock() == ("xlane.k0p", "xlane.k0n")
    assert "xlane.xd0.clkp" not in behavioural.captured()
    vectors["v(xlane.rtp)"], vectors["v(xlane.rtn)"] = clock_p, clock_n
    assert behavioural.capture_margins(times, vectors, 100e-12) == margins
    del vectors["v(xlane.a0b2n)"]
    with pytest.raises(KeyError):
        lanecore.Lane(tmp_path, 2.5).capture_margins(times, vectors, 100e-12)


# RTL DECIDER
def test_rtl_decider_matches_the_back_end():
    from kresta import backend, linkmodel
    trained = linkmodel.run_link(linkmodel.raised_pulse(120.0), words=24, seed=3)
    codes = ((trained.samples[-2:].reshape(-1) + 7) // 2).astype(np.int64)
    decisions, y_mv, phases = lanecore.rtl_decide(codes, trained.final_alpha, trained.final_s_ave)
    expected, expected_y = linkmodel.decide_codes(codes, backend.coefficient_mv(trained.final_alpha),
                                                  float(backend.coefficient_mv(trained.final_s_ave)))
    assert np.array_equal(decisions, expected)
    assert np.allclose(y_mv, expected_y, atol=1e-9)
    assert phases.shape == (2, 4)


# PRIMING
def primed_phase(after_peak_ui):
    from kresta import linkmodel
    pulse = linkmodel.raised_pulse(120.0)
    prime, word, _ = lanecore.model_words(pulse, linkmodel.DEFAULT_THRESHOLDS_MV, after_peak_ui, 0)
    return prime, word, lanecore.model_phase(prime, word, np.zeros(8, dtype=np.int64), 4 << 14)


# Listed miss: on the clean primed words the four-bin phase takes a slope of up to 2.7/128 UI a word,
# so quarter 3 of the half-UI case lies 4/128 UI from 64 earlier.
@pytest.mark.xfail(strict=True, reason="four-bin slope on clean primed words moves quarter 3 by 4/128 UI; on the pending list")
def test_model_words_end_at_the_start_phase():
    prime, word, phase = primed_phase(0.25)
    assert prime.shape == (lanecore.PRIME_WORDS, lanecore.WORD_SAMPLES) and word.shape == (lanecore.WORD_SAMPLES,)
    # Samples a quarter UI later after the peak see the crossings about 32/128 UI earlier in the word (the
    # 3-bit crossings give 18 here), and half a UI later exactly 64 earlier.
    later = primed_phase(0.5)[2]
    half = primed_phase(0.75)[2]
    assert all(8 <= (int(a) - int(b)) % 128 <= 40 for a, b in zip(phase, later))
    assert all(abs((int(b) - int(a) + 64 + 64) % 128 - 64) <= 3 for a, b in zip(phase, half))


@pytest.mark.parametrize("after_peak_ui, first_bit", [(0.25, 0), (0.8, -1), (0.1, 2)])
def test_bits_ahead_put_the_model_word_at_the_lane_phase(after_peak_ui, first_bit):
    from kresta import linkmodel
    pulse = linkmodel.raised_pulse(120.0)
    thresholds = linkmodel.DEFAULT_THRESHOLDS_MV
    prime, word, ahead = lanecore.model_words(pulse, thresholds, after_peak_ui, 1, first_bit=first_bit)

    # The model's PRBS with lane bit 0 placed after the bits ahead, sampled from the lane's first sample
    step = 0.5 / (1 + lanecore.PPM * 1e-6)
    bits = linkmodel.prbs7(ahead.size + 600, seed=0x35)
    assert np.array_equal(ahead, (bits[:ahead.size] > 0).astype(np.int8))
    peak = pulse.start_ui + int(np.argmax(pulse.values_mv)) / pulse.oversample
    first = ahead.size + first_bit + peak + after_peak_ui
    tau = first + (np.arange(prime.size + lanecore.WORD_SAMPLES) - prime.size) * step
    x = linkmodel.quantise(linkmodel.waveform(bits, pulse, tau), thresholds, first=1)
    assert np.array_equal(x, np.concatenate([prime.reshape(-1), word]))
    assert np.any(prime != word)

    # one UI off is a different history
    tau += 1.0
    assert not np.array_equal(linkmodel.quantise(linkmodel.waveform(bits, pulse, tau), thresholds, first=1),
                              np.concatenate([prime.reshape(-1), word]))


def test_primed_rtl_matches_the_model_phase():
    prime, word, phase = primed_phase(0.3)
    codes = (np.concatenate([word, word]) + 7) // 2
    _, _, phases = lanecore.rtl_decide(codes, np.zeros(8, dtype=np.int64), 4 << 14, prime=prime)
    assert phases[0].tolist() == phase.tolist()


@pytest.mark.parametrize("codes", [np.zeros(300, dtype=np.int64), np.full(256, 8), np.full(256, 3.0)])
def test_rtl_decider_refuses_garbled_codes(codes):
    with pytest.raises(spice.SpiceError):
        lanecore.rtl_decide(codes, np.zeros(8, dtype=np.int64), 4 << 14)


# COMPARATOR APERTURE
def aperture_steps(aperture_ps, first_ps=-20.0, count=30):
    offsets = (first_ps + np.arange(count)) * 1e-12
    return offsets, offsets < aperture_ps * 1e-12


def test_aperture_lies_between_the_latest_high_and_earliest_low():
    offsets, decided = aperture_steps(-7.3)
    assert lanecore.aperture_from(offsets, decided) == pytest.approx(-7.5e-12, abs=1e-15)
    offsets, decided = aperture_steps(6.6)
    assert lanecore.aperture_from(offsets, decided) == pytest.approx(6.5e-12, abs=1e-15)


def test_aperture_ignores_the_order_of_the_steps():
    offsets, decided = aperture_steps(-12.2)
    order = np.random.default_rng(3).permutation(offsets.size)
    assert lanecore.aperture_from(offsets[order], decided[order]) == pytest.approx(-12.5e-12, abs=1e-15)


@pytest.mark.parametrize("damage", ["inverted", "all high", "all low", "too few", "shapes"])
def test_aperture_refuses_steps_it_cannot_place(damage):
    offsets, decided = aperture_steps(-7.3)
    if damage == "inverted":
        decided = ~decided
    elif damage == "all high":
        decided[:] = True
    elif damage == "all low":
        decided[:] = False
    elif damage == "too few":
        offsets, decided = offsets[10:13], decided[10:13]
    else:
        decided = decided[:-1]
    with pytest.raises(spice.SpiceError):
        lanecore.aperture_from(offsets, decided)


def test_solver_counts_come_from_the_last_rusage_listing():
    log = ("Total iterations = 10\nCircuit Equations = 4\nTransient timepoints = 0\n"
           "Total analysis time (seconds) = 0.5\n"
           "Total iterations = 57056\nCircuit Equations = 17487\nTransient timepoints = 14393\n"
           "Total analysis time (seconds) = 1464.79\nTransient iterations = 56034\n")
    counts = spice.effort(log)
    assert counts == {"equations": 17487, "iterations": 57056, "timepoints": 14393, "analysis_s": 1464.79}
    assert all(np.isnan(value) for value in spice.effort("no listing").values())
