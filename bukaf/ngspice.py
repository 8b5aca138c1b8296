import ctypes
import os
import re

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_MARKERS = ("doanalyses", "timestep too small", "singular matrix", "no such vector",
                 "could not find", "no such command", "simulation(s) aborted")

# libngspice keeps its circuit, plots and options in globals, so a second
# Session in the same process would share and corrupt the first one's state.
# Run every extra session in its own process.
_session_created = False


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.POINTER(ctypes.c_double)),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


def _is_error(line):
    # "Error" is matched with its case because the option listing prints
    # "Truncation error correction"
    if "Error" in line or "ERROR" in line:
        return True
    return any(marker in line.lower() for marker in ERROR_MARKERS)


def failed_lines(output):
    """Indices of the lines that show a failed command or analysis.

    A singular matrix in the first Newton attempt of an operating point is recovered by gmin
    or source stepping, which ngspice reports as completed; only one that no completed
    stepping follows counts as a failure."""
    bad = []
    for index, line in enumerate(output):
        if not _is_error(line):
            continue
        if "singular matrix" in line.lower() and not _is_error(line.replace("singular matrix", "")):
            later = output[index + 1:]
            if any("stepping completed" in following.lower() for following in later):
                continue
        bad.append(index)
    return bad


def _title(line):
    # ngspice lists a circuit by its title line in lower case
    return " ".join(str(line).lower().split())


def _string_list(pointer):
    names = []
    index = 0
    while pointer and pointer[index]:
        names.append(pointer[index].decode())
        index += 1
    return names


class Session:
    """ngspice in the shared library, one Session per process, with one circuit or more."""

    def __init__(self, circuit, log_path):
        global _session_created
        if _session_created:
            raise NgspiceError("only one ngspice Session is allowed per process")

        # LIBRARY AND CALLBACKS
        lib = ctypes.CDLL(os.environ.get("NGSPICE_LIBRARY", DEFAULT_LIBRARY))
        _session_created = True
        self.lines = []
        self.exited = False
        self.temperature = None
        self._log = open(log_path, "w")
        lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit,
                                     ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
                                     ctypes.c_void_p]
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib = lib

        # ctypes callbacks must stay referenced while the library can call them
        self._callbacks = (_SendChar(self._on_output), _SendStat(self._on_status),
                           _ControlledExit(self._on_exit))
        lib.ngSpice_Init(*self._callbacks, None, None, None, None)

        # KIT MODELS
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        osdi_dir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        for name in OSDI_MODELS:
            self.command("osdi " + os.path.join(osdi_dir, name))

        # CIRCUIT
        self.title = None
        self._temperatures = {}
        self.guessed = set()  # titles of circuits that carry a .nodeset guess
        self._circuit(circuit)

    def _circuit(self, circuit):
        lines = [str(line) for line in circuit]
        if not lines:
            raise NgspiceError("empty circuit")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        code = self._lib.ngSpice_Circ(array)
        self._check("circuit", code, start)
        self.title = _title(lines[0])
        self.temperature = None

    # FURTHER CIRCUITS
    def load(self, circuit):
        """Adds a further circuit, which becomes the current one; returns its title.

        ngspice keeps every circuit with its own options and temperature, and select()
        goes back to one by its title, so titles must differ."""
        circuit = list(circuit)
        title = _title(circuit[0]) if circuit else ""
        if self.loaded(title):
            raise NgspiceError(f"a circuit titled {title!r} is loaded already")
        self._temperatures[self.title] = self.temperature
        self._circuit(circuit)
        return self.title

    def circuits(self):
        """Titles of the loaded circuits with the numbers that setcirc takes."""
        numbers = {}
        for line in self.command("setcirc"):
            match = re.search(r"(\d+)\t(.*)$", line)
            if match:
                numbers[_title(match.group(2))] = int(match.group(1))
        return numbers

    def loaded(self, title):
        return _title(title) in self.circuits()

    def select(self, title):
        title = _title(title)
        numbers = self.circuits()
        if title not in numbers:
            raise NgspiceError(f"no circuit titled {title!r}")
        self._temperatures[self.title] = self.temperature
        self.command(f"setcirc {numbers[title]}")
        self.title = title
        self.temperature = self._temperatures.get(title)

    # CALLBACKS
    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if not self._log.closed:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exited = True
        self._on_output(f"bukaf: ngspice exit request, status {status}".encode(), ident, user)
        return 0

    def _check(self, what, code, start):
        output = self.lines[start:]
        bad = failed_lines(output)
        if code != 0 or bad or self.exited:
            # ngspice puts the offending line and the cause after the first error line
            reason = "; ".join(output[bad[0]:bad[0] + 4]) if bad else f"return code {code}"
            if self.exited:
                reason += "; ngspice asked to exit"
            raise NgspiceError(f"{what}: {reason}")

    # COMMANDS
    def command(self, text):
        if self.exited:
            raise NgspiceError(f"{text}: ngspice has exited")
        start = len(self.lines)
        code = self._lib.ngSpice_Command(text.encode())
        self._check(text, code, start)
        return self.lines[start:]

    def run(self, analysis):
        # ngspice starts a uic transient from the .nodeset values, not from zero
        if "uic" in analysis.lower().split() and self.title in self.guessed:
            raise NgspiceError(f"{analysis}: this circuit holds a .nodeset guess, so a uic "
                               f"transient would not start from zero")
        before = set(self.plots())
        output = self.command(analysis)
        created = [plot for plot in reversed(self.plots()) if plot not in before]
        if not created:
            raise NgspiceError(f"{analysis}: no plot was created")

        # option temp only reaches the devices at the next analysis, so it is
        # read back from the analysis banner
        if self.temperature is not None:
            for line in output:
                match = re.search(r"Doing analysis at TEMP = ([-+0-9.eE]+)", line)
                if match and abs(float(match.group(1)) - self.temperature) > 1e-6:
                    raise NgspiceError(f"{analysis}: ran at {match.group(1)} C, "
                                       f"asked {self.temperature} C")

        # noise leaves the integrated plot current; the spectrum comes first
        if created[0] != self.current_plot():
            self.command(f"setplot {created[0]}")
        return created[0]

    def alter(self, device, value):
        self.command(f"alter {device} dc={float(value):.12g}")

    def set_temperature(self, celsius):
        self.command(f"option temp={float(celsius):.12g}")
        self.temperature = float(celsius)

    # PLOTS AND VECTORS
    def plots(self):
        return _string_list(self._lib.ngSpice_AllPlots())

    def current_plot(self):
        return self._lib.ngSpice_CurPlot().decode()

    def names(self, plot):
        """Names of the vectors in a plot."""
        return _string_list(self._lib.ngSpice_AllVecs(plot.encode()))

    def vector(self, name, plot=None):
        full = f"{plot}.{name}" if plot else name
        start = len(self.lines)
        info = self._lib.ngGet_Vec_Info(full.encode())
        if not info or info.contents.v_length <= 0:
            raise NgspiceError(f"no such vector {full}")
        self._check(f"vector {full}", 0, start)
        vector = info.contents
        length = vector.v_length
        if vector.v_compdata:
            pairs = np.ctypeslib.as_array(vector.v_compdata, shape=(length, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        if vector.v_realdata:
            return np.ctypeslib.as_array(vector.v_realdata, shape=(length,)).copy()
        raise NgspiceError(f"vector {full} holds no data")

    def evaluate(self, expression, plot=None):
        if plot:
            self.command(f"setplot {plot}")
        self.command(f"let bukaf_value = {expression}")
        return self.vector("bukaf_value")

    def destroy(self, plot):
        self.command(f"destroy {plot}")

    def close(self):
        self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
