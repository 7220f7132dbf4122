import pytest

from azotick import headroom, netlist

CELLS = """.subckt block VDD VSS VDDD IN
xm1 bias bias VSS VSS sg13_hv_nmos w=1u l=1u
xm2 low bias VSS VSS sg13_hv_nmos w=1u l=1u
xm3 out casc low VSS sg13_hv_nmos w=1u l=1u
xm4 casc casc VSS VSS sg13_hv_nmos w=1u l=1u
xm5 logic IN VSS VSS sg13_hv_nmos w=1u l=1u
xm6 logic IN VDDD VDDD sg13_hv_pmos w=1u l=1u
xm7 other logic VSS VSS sg13_hv_nmos w=1u l=1u
xm8 side VDDD VSS VSS sg13_hv_nmos w=1u l=1u
xm9 ready IN VSS VSS sg13_hv_nmos w=1u l=1u
xm10 logic ready VSS VSS sg13_hv_nmos w=1u l=1u
xm11 part1 sense VDD VDD sg13_hv_pmos w=1u l=1u
xm12 start sense part1 VDD sg13_hv_pmos w=1u l=1u
xm13 kick IN VSS VSS sg13_hv_nmos w=1u l=1u
xm14 side bias VSS VSS sg13_hv_nmos w=1u l=1u
xm15 ready casc limit VSS sg13_hv_nmos w=1u l=1u
xm16 limit bias VSS VSS sg13_hv_nmos w=1u l=1u
xm17 ramp casc steered VSS sg13_hv_nmos w=1u l=1u
xm18 steered logic sunk VSS sg13_hv_nmos w=1u l=1u
xm19 sunk bias VSS VSS sg13_hv_nmos w=1u l=1u
xm20 ramp bias VDD VDD sg13_hv_pmos w=1u l=1u
xc1 out VSS cap_cmim w=5u l=5u
.ends block
"""

TOP = netlist.parse("deck\nxdut vdd 0 vddd in block\n", deck=True).elements[0]


def classified():
    devices = netlist.flatten(netlist.parse(CELLS), TOP)
    return {transistor.device.name: transistor for transistor in headroom.classify(devices, cells={"block"})}


def test_roles_by_nets():
    mos = classified()
    # the cascode and the source beside the steering switch xm18 carry the ramp current, so they are held
    assert {name for name, transistor in mos.items() if not transistor.reason} == {"xm1", "xm2", "xm3", "xm4", "xm17", "xm19", "xm20"}
    assert {mos[name].reason for name in ("xm5", "xm6", "xm7", "xm10")} == {"logic or switch"}
    assert mos["xm8"].reason == "switch, gate on a rail"
    assert mos["xm9"].reason == "drives only switches"
    assert mos["xm11"].reason == "lower part of the stack under xdut.xm12"
    assert mos["xm12"].reason == mos["xm13"].reason == headroom.NO_BIAS
    assert mos["xm14"].reason == "in parallel with a switch"
    assert mos["xm16"].reason == "current limit of a logic stage"
    assert mos["xm18"].reason == "logic or switch"


def test_wiring_capacitance_on_a_joint_keeps_the_stack():
    text = CELLS.replace("xc1 out VSS cap_cmim w=5u l=5u", "xc1 out VSS cap_cmim w=5u l=5u\nCw1 part1 VSS 1f\nCw2 part1 start 0.1f")
    devices = netlist.flatten(netlist.parse(text), TOP)
    mos = {transistor.device.name: transistor for transistor in headroom.classify(devices, cells={"block"})}
    assert mos["xm11"].reason == "lower part of the stack under xdut.xm12"
    resistive = netlist.flatten(netlist.parse(CELLS.replace("xc1 out", "xr1 part1 VSS VSS rppd w=1u l=1u\nxc1 out")), TOP)
    mos = {transistor.device.name: transistor for transistor in headroom.classify(resistive, cells={"block"})}
    assert mos["xm11"].reason == headroom.NO_BIAS


def test_amplifier_output_is_a_bias_net():
    mos = headroom.transistors(netlist.flatten(netlist.parse(""".subckt block VDD VSS VDDD IN
xm1 nbias nbias VSS VSS sg13_hv_nmos w=1u l=1u
xm2 drive stage VDD VDD sg13_hv_pmos w=1u l=1u
xm3 drive nbias VSS VSS sg13_hv_nmos w=1u l=1u
xm4 copy drive VDD VDD sg13_hv_pmos w=1u l=1u
xm5 copy IN VSS VSS sg13_hv_nmos w=1u l=1u
.ends block
"""), TOP))
    assert headroom.bias_nets(mos) == {"xdut.nbias", "xdut.drive"}


def waveforms(times, **columns):
    return headroom.Waveforms(times, {name.replace("__", "."): values for name, values in columns.items()})


def device(name, drain, gate, source, model="sg13_hv_nmos"):
    element = netlist.parse(f".subckt cell\n{name} {drain} {gate} {source} 0 {model} w=1u l=1u\n.ends cell\n").subcircuits["cell"].elements[0]
    return headroom.Transistor(netlist.Device(f"xdut.{name}", model, [drain, gate, source, "0"], ("cell",), {}, element),
                               "pmos" if "pmos" in model else "nmos")


def probes(transistor, vds, vdss, ids):
    return {transistor.device.probe(name): values for name, values in (("vds", vds), ("vdss", vdss), ("ids", ids))}


# a triangle on the ramp between VL = 0.3 V and VH = 0.6 V, 1 V/us, with 10 mV of overshoot past each
# threshold: maxima at 0.31 and 0.97 us, minima at 0.64 and 1.30 us
RAMP_TIMES = [index * 0.01e-6 for index in range(141)]


def triangle(time):
    phase = (time - 0.31e-6) % 0.66e-6
    return 0.61 - phase * 1e6 if phase <= 0.33e-6 else 0.28 + (phase - 0.33e-6) * 1e6


def ramp_waveforms(**extra):
    values = {"v(ramp)": [triangle(time) for time in RAMP_TIMES], "v(vh)": [0.6] * len(RAMP_TIMES),
              "v(vl)": [0.3] * len(RAMP_TIMES)}
    values.update(extra)
    return headroom.Waveforms(RAMP_TIMES, values)


def test_turning_points_known_answer():
    waveforms = ramp_waveforms()
    points = headroom.turning_points(RAMP_TIMES, *(waveforms.voltage(net) for net in ("ramp", "vh", "vl")), 0.1e-6)
    assert [(round(time * 1e6, 6), sign) for time, sign in points] == [(0.31, 1), (0.64, -1), (0.97, 1), (1.3, -1)]
    spans = headroom.halves(points)
    assert [(round(half.start * 1e6, 6), round(half.stop * 1e6, 6), half.kind) for half in spans] == [
        (0.31, 0.64, "discharge"), (0.64, 0.97, "charge"), (0.97, 1.3, "discharge")]


def test_turning_points_need_two_and_must_alternate():
    waveforms = ramp_waveforms()
    args = [waveforms.voltage(net) for net in ("ramp", "vh", "vl")]
    with pytest.raises(headroom.HeadroomError, match="1 turning points"):
        headroom.turning_points(RAMP_TIMES, *args, 1.0e-6)
    flat = [0.45] * len(RAMP_TIMES)
    with pytest.raises(headroom.HeadroomError, match="0 turning points"):
        headroom.turning_points(RAMP_TIMES, flat, args[1], args[2], 0.0)
    # a ramp that rises through VH twice without falling through VL
    twice = [0.5 + 0.2 * ((time * 1e6 * 3) % 1.0 < 0.5) for time in RAMP_TIMES]
    with pytest.raises(headroom.HeadroomError, match="turns the same way twice"):
        headroom.turning_points(RAMP_TIMES, twice, args[1], args[2], 0.0)


def span_probes(transistor, margin, current):
    """vds - vdss = margin(time) and ids = current(time) on the ramp's time points."""
    return probes(transistor, [0.1 + margin(time) for time in RAMP_TIMES], [0.1] * len(RAMP_TIMES),
                  [current(time) for time in RAMP_TIMES])


@pytest.mark.parametrize("order", [1, -1])
def test_span_margin_judges_a_steered_device_in_its_own_half_periods(order):
    spans = [headroom.Half(0.31e-6, 0.64e-6, "discharge"), headroom.Half(0.64e-6, 0.97e-6, "charge"),
             headroom.Half(0.97e-6, 1.30e-6, "discharge")]
    steered, always = device("xm1", "ramp", "casc", "side"), device("xm2", "sink", "bias", "0")
    discharging = lambda time: any(half.start <= time <= half.stop for half in spans if half.kind == "discharge")
    # the steered cascode falls to 20 mV at the end of the first discharge and to 50 mV at the end of the
    # second, and sits at -0.2 V while it is off; the other device's worst is 30 mV, halfway through a charge
    values = {**span_probes(steered, lambda time: (0.02 if time < 0.9e-6 else 0.05) if discharging(time) and (
                  min(abs(time - 0.64e-6), abs(time - 1.30e-6)) < 0.005e-6) else (0.2 if discharging(time) else -0.2),
                  lambda time: 6e-7 if discharging(time) else 1e-12),
              **span_probes(always, lambda time: 0.03 if abs(time - 0.8e-6) < 0.005e-6 else 0.1, lambda time: 1e-7)}
    waveforms = headroom.Waveforms(RAMP_TIMES, values)
    found = {transistor.path: headroom.span_margin(waveforms, transistor, spans[::order])
             for transistor in [steered, always][::order]}
    assert found["xdut.xm1"].volts == pytest.approx(0.02)
    assert found["xdut.xm1"].time == pytest.approx(0.64e-6)
    assert "discharge from 0.310 to 0.640 us" in found["xdut.xm1"].note
    assert found["xdut.xm2"].volts == pytest.approx(0.03)
    assert "charge from 0.640 to 0.970 us" in found["xdut.xm2"].note


def test_span_margin_of_an_idle_device_is_none():
    idle = device("xm1", "a", "bias", "0")
    waveforms = headroom.Waveforms(RAMP_TIMES, span_probes(idle, lambda time: 0.1, lambda time: 1e-12))
    assert headroom.span_margin(waveforms, idle, [headroom.Half(0.31e-6, 0.64e-6, "discharge")]) is None


def comparator(plus="vl", minus="ramp"):
    """A five-transistor stage: pair xm3 (on the mirror diode's side) and xm4, tail xm2, mirror xm5 and xm6."""
    devices = [device("xm2", "tail", "itail", "vdd", "sg13_hv_pmos"), device("xm3", "mirror", plus, "tail", "sg13_hv_pmos"),
               device("xm4", "stage", minus, "tail", "sg13_hv_pmos"), device("xm5", "mirror", "mirror", "0"),
               device("xm6", "stage", "mirror", "0")]
    for transistor in devices:
        transistor.drain, transistor.source = transistor.device.nodes[0], transistor.device.nodes[2]
    return devices


def test_sides_find_the_mirror_side_and_a_second_stage():
    stage, = headroom.sides(comparator())
    assert (stage.plus, stage.minus, stage.output) == ("vl", "ramp", "stage")
    assert sorted(transistor.device.name for transistor in stage.devices) == ["xm2", "xm3", "xm4", "xm5", "xm6"]
    ota = comparator("inn", "inp") + [device("xm7", "out", "stage", "vdd", "sg13_hv_pmos"), device("xm8", "out", "nbias", "0")]
    for transistor in ota[5:]:
        transistor.drain, transistor.source = transistor.device.nodes[0], transistor.device.nodes[2]
    stage, = headroom.sides(ota)
    assert sorted(transistor.device.name for transistor in stage.devices) == ["xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xm8"]
    no_diode = [transistor for transistor in comparator() if transistor.device.name != "xm5"]
    with pytest.raises(headroom.HeadroomError, match="0 sides on a mirror diode"):
        headroom.sides(no_diode)


def crossing_values(mirror_output, stage_node):
    """Waveforms of the low comparator of the triangle: xm6's margin is mirror_output(time), and its stage node."""
    devices = comparator()
    values = {}
    for transistor in devices:
        margin = mirror_output if transistor.device.name == "xm6" else (lambda time: 0.4)
        values.update(span_probes(transistor, margin, lambda time: 1e-7))
    values["v(stage)"] = [stage_node(time) for time in RAMP_TIMES]
    values["v(vl)"] = [0.3] * len(RAMP_TIMES)
    values["v(ramp)"] = [triangle(time) for time in RAMP_TIMES]
    return devices, headroom.Waveforms(RAMP_TIMES, values)


def low_at(time):
    """True between the ramp's falls through VL (0.62 and 1.28 us) and its rises back through it (0.66 and 1.32 us)."""
    return any(fall <= time <= fall + 0.04e-6 for fall in (0.62e-6, 1.28e-6))


@pytest.mark.parametrize("swap", [False, True])
def test_deciding_and_recovery_crossings_in_both_orders(swap):
    # xm6 keeps 30 mV where the ramp falls through VL (0.62 us) and 40 mV at the next fall (1.28 us), and
    # -5 mV where it climbs back (0.66 and 1.32 us); its stage node stands high between a fall and a rise
    margin = lambda time: 0.03 if abs(time - 0.62e-6) < 1e-9 else 0.04 if abs(time - 1.28e-6) < 1e-9 else (
        -0.005 if any(abs(time - rise) < 1e-9 for rise in (0.66e-6, 1.32e-6)) else 0.2)
    devices, waveforms = crossing_values(margin, lambda time: 0.8 if low_at(time) else 0.05)
    stage, = headroom.sides(devices)
    if swap:
        # the same stage read with its inputs the other way round decides where the ramp climbs through VL
        stage = headroom.Stage(stage.minus, stage.plus, stage.output, stage.devices)
    xm6 = devices[-1]
    deciding = headroom.crossing_margin(waveforms, xm6, stage, 0.1e-6, True)
    recovery = headroom.crossing_margin(waveforms, xm6, stage, 0.1e-6, False)
    if swap:
        deciding, recovery = recovery, deciding
    assert deciding.volts == pytest.approx(0.03)
    assert deciding.time == pytest.approx(0.62e-6)
    assert recovery.volts == pytest.approx(-0.005)
    assert recovery.time == pytest.approx(0.66e-6)


def test_a_stage_whose_output_falls_after_its_deciding_crossing_fails():
    devices, waveforms = crossing_values(lambda time: 0.2, lambda time: 0.8 if low_at(time) else 0.05)
    stage, = headroom.sides(devices)
    headroom.check_decides(waveforms, stage, 0.1e-6)
    devices, waveforms = crossing_values(lambda time: 0.2, lambda time: 0.05 if low_at(time) else 0.8)
    with pytest.raises(headroom.HeadroomError, match="does not stand higher"):
        headroom.check_decides(waveforms, stage, 0.1e-6)


def test_comparator_that_never_crosses_fails():
    devices, waveforms = crossing_values(lambda time: 0.2, lambda time: 0.05)
    stage, = headroom.sides(devices)
    with pytest.raises(headroom.HeadroomError, match="no deciding crossing"):
        headroom.crossing_margin(waveforms, devices[-1], stage, 1.35e-6, True)


def test_a_missing_ramp_fails():
    devices, waveforms = crossing_values(lambda time: 0.2, lambda time: 0.05)
    del waveforms.values["v(ramp)"]
    stage, = headroom.sides(devices)
    with pytest.raises(headroom.HeadroomError, match=r"no vector v\(ramp\)"):
        headroom.crossing_margin(waveforms, devices[-1], stage, 0.1e-6, True)


def test_margins_need_two_comparators_that_share_the_ramp():
    devices, waveforms = crossing_values(lambda time: 0.2, lambda time: 0.8 if low_at(time) else 0.05)
    with pytest.raises(headroom.HeadroomError, match="1 comparators share"):
        headroom.margins(devices, waveforms, 0.1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_stress_in_either_order(order):
    first, second = device("xm1", "a", "g1", "0"), device("xm2", "b", "g2", "vdd", "sg13_hv_pmos")
    values = {"v(a)": [1.0, 1.0], "v(g1)": [3.0, 3.0], "v(b)": [0.2, 3.0], "v(g2)": [0.1, 0.1], "v(vdd)": [3.3, 3.3]}
    stress = headroom.largest_stress([first, second][::order], headroom.Waveforms([0.0, 1.0], values), 0.5)
    assert stress.transistor is second
    assert stress.volts == pytest.approx(3.2)
    assert stress.terminal == "source"


def test_nothing_to_judge_fails():
    with pytest.raises(headroom.HeadroomError, match="no held MOS carries current"):
        headroom.worst_margin([])
    judged = headroom.Margin(0.1, device("xm1", "a", "bias", "0"), 0.0, figure=headroom.SOURCES)
    with pytest.raises(headroom.HeadroomError, match=f"no held MOS carries current for {headroom.RECOVERY}"):
        headroom.worst_margin([judged], headroom.RECOVERY)
    assert headroom.worst_margin([judged], headroom.SOURCES) is judged
    with pytest.raises(headroom.HeadroomError, match="no MOS has a gate voltage"):
        headroom.largest_stress([], headroom.Waveforms([0.0, 1.0]), 0.5)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="no waveform file"):
        headroom.read_wrdata(tmp_path / "headroom0.txt", ["v(a)"])
    (tmp_path / "headroom0.txt").write_text(" 0.0 1.0 2.0\n 1e-6 oops 2.0\n")
    with pytest.raises(headroom.HeadroomError, match="headroom0.txt:2: not a row of numbers"):
        headroom.read_wrdata(tmp_path / "headroom0.txt", ["v(a)", "v(b)"])
    (tmp_path / "headroom0.txt").write_text(" 0.0 1.0 2.0\n 1e-6 1.0\n")
    with pytest.raises(headroom.HeadroomError, match="2 columns, not 3"):
        headroom.read_wrdata(tmp_path / "headroom0.txt", ["v(a)", "v(b)"])
    (tmp_path / "headroom0.txt").write_text(" 0.0 1.0 2.0\n 1e-6 1.0 nan\n")
    with pytest.raises(headroom.HeadroomError, match="finite"):
        headroom.read_wrdata(tmp_path / "headroom0.txt", ["v(a)", "v(b)"])


def test_missing_vector_fails():
    transistor = device("xm1", "a", "bias", "0")
    with pytest.raises(headroom.HeadroomError, match=r"no vector @n.xdut.xm1.nsg13_hv_nmos\[vds\]"):
        headroom.span_margin(headroom.Waveforms([0.0, 1.0], {}), transistor, [headroom.Half(0.0, 1.0, "charge")])


def test_description_names_the_schematic_device_of_an_extracted_one():
    transistor = device("x136", "cascrail", "pbias", "vdd", "sg13_hv_pmos")
    transistor.schematic = ("xdut.xm5",)
    assert headroom.describe(transistor).startswith("xdut.x136 = xdut.xm5 (pmos")
    transistor.schematic = ("xdut.x136", "xdut.x137")
    assert headroom.describe(transistor).startswith("xdut.x136 (pmos")


def test_a_device_that_carries_current_only_between_the_middles_fails():
    spike = device("xm1", "a", "bias", "0")
    waveforms = headroom.Waveforms(RAMP_TIMES, span_probes(spike, lambda time: 0.1,
                                                           lambda time: 1e-7 if abs(time - 0.64e-6) < 0.02e-6 else 1e-12))
    with pytest.raises(headroom.HeadroomError, match="only away from the middles"):
        headroom.span_margin(waveforms, spike, [headroom.Half(0.31e-6, 0.64e-6, "discharge"),
                                                headroom.Half(0.64e-6, 0.97e-6, "charge")])
