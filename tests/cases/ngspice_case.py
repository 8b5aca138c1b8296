import json
import math
import sys

import numpy as np

from bukaf import measure, trim
from bukaf.ngspice import NgspiceError, Session

RC_LOWPASS = ["rc low-pass",
              "vin in 0 dc 0 ac 1",
              "r1 in out 1k",
              "c1 out 0 1n",
              ".end"]


def failure(action):
    try:
        action()
    except NgspiceError as error:
        return str(error)
    return None


# CASES
def rc_lowpass():
    session = Session(RC_LOWPASS, "session.log")
    plot = session.run("ac dec 20 1k 10meg")
    freqs = session.vector("frequency").real
    response = session.vector("v(out)")
    return {"plot": plot, "complex": bool(np.iscomplexobj(response)),
            "cutoff_hz": measure.cutoff_hz(freqs, response)}


def divider():
    session = Session(["divider",
                       "vin in 0 dc 1.2",
                       "r1 in out 1k tc1=1e-3",
                       "r2 out 0 2k",
                       ".end"], "session.log")
    session.run("op")
    result = {"out": float(session.vector("out")[0]),
              "current": float(session.vector("i(vin)")[0])}

    session.alter("vin", 0.6)
    session.run("op")
    result["altered"] = float(session.vector("out")[0])

    session.set_temperature(127)
    session.run("op")
    result["hot"] = float(session.vector("out")[0])
    result["complex"] = bool(np.iscomplexobj(session.vector("out")))
    return result


def rc_step():
    session = Session(["rc step",
                       "vin in 0 pulse(0 1 1u 1n 1n 1 2)",
                       "r1 in out 1k",
                       "c1 out 0 1n",
                       ".end"], "session.log")
    session.run("tran 10n 12u")
    time = session.vector("time")
    out = session.vector("out")
    return {"one_tau": float(np.interp(2e-6, time, out)),
            "settling": measure.settling_time(time, out, 1e-6, 1.0, 0.01),
            "final": float(out[-1])}


def noise():
    session = Session(["divider noise",
                       "vin in 0 dc 0 ac 1",
                       "r1 in out 1k",
                       "r2 out 0 1k",
                       ".end"], "session.log")
    spectrum_plot = session.run("noise v(out) vin dec 20 10k 2meg")
    freqs = session.vector("frequency").real
    density = session.vector("onoise_spectrum")
    return {"density": float(density[0]),
            "rms": measure.integrated_noise_rms(freqs, density, 10e3, 1.1e6),
            "spectrum_plot": spectrum_plot, "plots": session.plots()}


def errors():
    session = Session(RC_LOWPASS, "session.log")
    session.run("op")
    return {"missing_vector": failure(lambda: session.vector("nosuch")),
            "missing_in_plot": failure(lambda: session.vector("out", plot="nosuch")),
            "bad_expression": failure(lambda: session.evaluate("v(nosuch) * 2")),
            "bad_analysis": failure(lambda: session.run("tran 1n 1u 2u")),
            "no_plot": failure(lambda: session.run("echo no analysis")),
            "bad_command": failure(lambda: session.command("nosuchcommand")),
            "bad_device": failure(lambda: session.alter("vnone", 1.0)),
            "second_session": failure(lambda: Session(RC_LOWPASS, "second.log")),
            "still_works": float(session.vector("out")[0])}


def syntax_error():
    return {"error": failure(lambda: Session(["bad value", "vin in 0 1", "r1 in out 1k",
                                              "r2 out 0 foo", ".end"], "session.log"))}


def missing_model():
    return {"error": failure(lambda: Session(["missing model", "vin in 0 1",
                                              "m1 in in 0 0 nosuchmodel w=1u l=1u",
                                              ".end"], "session.log"))}


def kit_nmos():
    session = Session(["kit nmos",
                       ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
                       "vd d 0 0.6",
                       "vg g 0 0.6",
                       "xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u",
                       ".end"], "session.log")
    session.run("op")
    drain = -float(session.vector("i(vd)")[0])
    session.alter("vg", 0.0)
    session.run("op")
    return {"drain": drain, "drain_off": -float(session.vector("i(vd)")[0])}


def instrument():
    # differential RC low-pass whose resistors follow the code, fc(20) = 1 MHz
    capacitance = 1e-9
    session = Session(["instrument",
                       "vinp inp 0 dc 0 ac 0.5",
                       "vinm inm 0 dc 0 ac 0.5 180",
                       "rp inp outp 1k",
                       "rm inm outm 1k",
                       "cp outp 0 1n",
                       "cm outm 0 1n",
                       ".end"], "session.log")

    def apply_code(code):
        resistance = 1 / (2 * math.pi * 1e6 * (34 + code) / 54 * capacitance)
        session.command(f"alter rp = {resistance:.9g}")
        session.command(f"alter rm = {resistance:.9g}")

    meter = trim.NgspiceInstrument(session, apply_code, "v(outp)-v(outm)", "v(inp)-v(inm)")
    result = trim.search(meter)
    ratio = meter.ratio(20, [10e3, 1e6, 2e6])
    return {"code": result.code, "pinned": result.pinned, "steps": len(result.steps),
            "ratio_real": ratio.real.tolist(), "ratio_imag": ratio.imag.tolist(),
            "plots": session.plots()}


def guessed_op(guess):
    # a diode whose current the test-mode pin raises, so that the guess (test mode) and the
    # deck's own state (test_en low) differ by about 40 mV
    from pathlib import Path
    from bukaf import bench
    corner = bench.Corner(name="tt", vdd=0.6, temp=27, vdd_test=1.2, directory=Path("."),
                          header=Path("."), netlist=Path("."))
    lines = ["* guessed operating point",
             "vdd vdd 0 dc 0.6",
             "vdt vdd_test 0 dc 1.2",
             "vk_test_en k_test_en 0 dc 0",
             *[f"vk_code{bit} k_code{bit} 0 dc 0" for bit in range(5)],
             "r1 vdd a 10k",
             "rtest k_test_en a 2k",
             "d1 a 0 dmodel",
             ".model dmodel d is=1e-14",
             ".option reltol=1e-6",
             ".end"]
    session = bench.open_session(corner, lines, guess=guess)
    refused = failure(lambda: session.run("tran 1n 10n uic"))
    plot = session.run("op")
    nodeset = Path("nodeset.spice")
    return {"a": float(session.vector("v(a)", plot)[0]), "title": session.title,
            "nodeset": nodeset.read_text() if nodeset.exists() else "", "uic_refused": refused}


def guess_on():
    return guessed_op(True)


def guess_off():
    return guessed_op(False)


if __name__ == "__main__":
    print(json.dumps(globals()[sys.argv[1]]()))
