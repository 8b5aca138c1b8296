from bukaf import bench, measure

FREQUENCY = 1e6
SIDES = {"p": ("inp", "vap", "outp"), "m": ("inm", "vam", "outm")}

# bias_dac's test branch: the reference diode, the mirror, the test_en switch and the diode on
# vdd_test that sets vbt_test
TEST_BRANCH = ("xmref", "xmtt", "xmst", "xmtp")
TEST_BRANCH_NETS = {"iref", "dtt", "test_en", "vbt_test", "vdd_test", "vss"}

# the follower must pass the input in test mode, or the step would be read on a dead buffer
MIN_TEST_GAIN = 0.5


def test_branch():
    """The test branch's devices as bias_dac holds them, as a subcircuit of their own."""
    lines = {}
    for line in (bench.ROOT / "circuits" / "bias_dac.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in TEST_BRANCH:
            nets = {word.lower() for word in words[1:5]}
            if not nets <= TEST_BRANCH_NETS:
                raise RuntimeError(f"bias_dac's {words[0]} has nets outside the test branch: "
                                   f"{sorted(nets - TEST_BRANCH_NETS)}")
            lines[words[0].lower()] = line
    missing = [name for name in TEST_BRANCH if name not in lines]
    if missing:
        raise RuntimeError(f"bias_dac holds no {' '.join(missing)}")
    return (["", "* TEST BIAS, bias_dac's test branch",
             ".subckt test_branch iref test_en vbt_test vdd_test vss"]
            + [lines[name] for name in TEST_BRANCH] + [".ends test_branch"])


def deck(corner):
    return ["* BUKAF test buffer block testbench",
            f".include {corner.header}",
            f".include {corner.netlist}",
            *test_branch(),
            "",
            "* SUPPLIES, test_en at vdd levels from a 1 kOhm driver",
            f"vdd vdd 0 dc {corner.vdd}",
            f"vdt vdd_test 0 dc {corner.vdd_test}",
            "vte d_test_en 0 dc 0",
            f"rte d_test_en test_en {bench.PIN_RESISTANCE}",
            "",
            "* PTAT REFERENCE, with the source's own impedance",
            f"biref vdd iref i = {bench.IREF}*(temper+273.15)/{bench.IREF_TNOM}",
            f"rref vdd iref {bench.REFERENCE_RESISTANCE}",
            f"cref iref 0 {bench.REFERENCE_CAPACITANCE}",
            "xbias iref test_en vbt_test vdd_test 0 test_branch",
            "",
            "* INPUTS at the filter's common mode through 10 kOhm a side, each current read by a 0 V source",
            f"vcm cm 0 dc {corner.vdd / 2:.6g}",
            "vinp sp cm dc 0 ac 0.5",
            "vinm sm cm dc 0 ac 0.5 180",
            f"rsp sp ap {bench.INPUT_RESISTANCE}",
            f"rsm sm am {bench.INPUT_RESISTANCE}",
            "vap ap inp dc 0",
            "vam am inm dc 0",
            "",
            "* PROBES",
            f"cprobe_p outp 0 {bench.PROBE_LOAD}",
            f"cprobe_m outm 0 {bench.PROBE_LOAD}",
            "",
            "xdut inp inm outp outm vbt_test vdd_test 0 test_buffer",
            ".end"]


def set_mode(session, corner, test):
    session.alter("vdt", corner.vdd_test if test else 0)
    session.alter("vte", corner.vdd if test else 0)


def input_capacitances(session, plot):
    """{side: capacitance} of the inputs, from the current that each 0 V source passes into
    its pin and the pin's voltage."""
    return {side: measure.port_capacitance(FREQUENCY, session.evaluate(f"i({ammeter})", plot),
                                           session.evaluate(f"v({pin})", plot))
            for side, (pin, ammeter, _) in SIDES.items()}


def read_mode(session):
    """Input capacitance of each side at 1 MHz, the lower follower gain and the vdd_test current."""
    plot = session.run("op")
    supply_current = -float(session.evaluate("i(vdt)", plot)[0])
    session.destroy(plot)
    plot = session.run(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    capacitance = input_capacitances(session, plot)
    gains = [abs(complex(session.evaluate(f"v({output})/v({pin})", plot)[0]))
             for pin, _, output in SIDES.values()]
    session.destroy(plot)
    return capacitance, min(gains), supply_current


def run(corner):
    session = bench.open_session(corner, deck(corner), guess=False)
    session.set_temperature(corner.temp)

    # TEST MODE, then MISSION MODE
    set_mode(session, corner, test=True)
    test, test_gain, test_current = read_mode(session)
    set_mode(session, corner, test=False)
    mission, _, mission_current = read_mode(session)

    for side in SIDES:
        bench.report(f"cin_test_{side}_ff", test[side] * 1e15)
        bench.report(f"cin_mission_{side}_ff", mission[side] * 1e15)
    bench.report("test_gain", test_gain)
    bench.report("test_current_ua", test_current * 1e6)
    bench.report("mission_current_na", mission_current * 1e9)
    if not test_gain >= MIN_TEST_GAIN:
        raise RuntimeError(f"the followers pass {test_gain:.3g} of the input in test mode, "
                           "so the buffer is not on")

    side, step = measure.mode_step(test, mission)
    bench.report("mode_step_ff", step * 1e15)
    print(f"worst side: {side}", flush=True)


if __name__ == "__main__":
    bench.main(run)
