import json
import sys

import numpy as np

from benches import model
from bukaf.ngspice import NgspiceError, Session

DIVIDER = ["first divider",
           "vin in 0 dc 1",
           "r1 in out 1k tc1=1e-3",
           "r2 out 0 1k",
           ".end"]


def failure(action):
    try:
        action()
    except NgspiceError as error:
        return str(error)
    return None


def out(session):
    return float(session.vector("out", session.run("op"))[0])


# CASES
def circuits():
    session = Session(DIVIDER, "session.log")
    session.set_temperature(127)
    result = {"first_hot": out(session)}
    title = session.load(["Second  Divider", "vin in 0 dc 2", "r1 in out 1k", "r2 out 0 3k", ".end"])
    result.update({"title": title, "titles": sorted(session.circuits()),
                   "second": out(session),
                   "duplicate": failure(lambda: session.load(DIVIDER)),
                   "unknown": failure(lambda: session.select("no such circuit"))})

    # each circuit keeps its own temperature
    session.select("FIRST divider")
    result["first_again"] = out(session)
    result["first_temperature"] = session.temperature
    session.select("second divider")
    result["second_temperature"] = session.temperature
    result["loaded"] = [session.loaded("first divider"), session.loaded("third divider")]
    return result


def _model_session(osdi, params):
    session = Session(["placeholder", "r1 a 0 1k", ".end"], "session.log")
    session.command(f"osdi {osdi}")
    session.load(model.model_deck(params, "* model case", 0.6))
    return session


def model_ac(osdi, params):
    session = _model_session(osdi, params)
    plot = session.run("ac dec 20 10k 10meg")
    response = session.evaluate("v(outp)-v(outm)", plot)
    return {"freqs": np.real(session.vector("frequency", plot)).tolist(),
            "real": response.real.tolist(), "imag": response.imag.tolist()}


def model_dc(osdi, params):
    session = _model_session(osdi, params)
    plot = session.run("dc vinp -0.1 0.1 0.02")
    return {"input": np.real(session.evaluate("v(inp)-v(inm)", plot)).tolist(),
            "output": np.real(session.evaluate("v(outp)-v(outm)", plot)).tolist()}


if __name__ == "__main__":
    arguments = sys.argv[2:]
    if arguments:
        arguments = [arguments[0], json.loads(arguments[1])]
    print(json.dumps(globals()[sys.argv[1]](*arguments)))
