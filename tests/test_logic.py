from pathlib import Path

import pytest

from benches import logic as logic_bench
from bukaf.logic import LogicError, compile_bench, count, simulate

CASES = Path(__file__).parent / "cases"


# COUNTS FROM KNOWN OUTPUT

def test_bench_output_counts():
    output = (CASES / "logic_bench.log").read_text()
    assert count(output, "failures") == 892
    assert count(output, "checks") == 8397


def test_reset_output_counts():
    output = (CASES / "logic_reset.log").read_text()
    assert count(output, "unknown_outputs") == 8
    assert count(output, "unknown_at_power_up") == 9
    assert count(output, "outputs") == 9


def test_missing_line_fails():
    output = (CASES / "logic_bench.log").read_text().replace("failures = 892\n", "")
    with pytest.raises(LogicError, match="no line"):
        count(output, "failures")
    with pytest.raises(LogicError, match="no line"):
        count("", "unknown_outputs")


@pytest.mark.parametrize("line", [
    "failures = x",
    "failures = 9x",
    "failures = 3.0",
    "failures = -1",
    "failures = ",
    "failures = 1 2",
])
def test_garbled_count_fails(line):
    output = (CASES / "logic_bench.log").read_text().replace("failures = 892", line)
    with pytest.raises(LogicError, match="garbled"):
        count(output, "failures")


def test_repeated_count_fails():
    output = "failures = 0\nfailures = 4\n"
    with pytest.raises(LogicError, match="2 lines"):
        count(output, "failures")


# ICARUS RUNS

def test_known_bench_gives_known_counts(tmp_path):
    image = compile_bench([CASES / "logic_counts.sv"], tmp_path / "counts.vvp",
                          tmp_path / "counts.compile.log")
    output = simulate(image, tmp_path / "counts.log")
    assert count(output, "checks") == 12
    assert count(output, "failures") == 3


def test_compile_error_fails(tmp_path):
    with pytest.raises(LogicError, match="iverilog failed"):
        compile_bench([CASES / "logic_broken.sv"], tmp_path / "broken.vvp", tmp_path / "broken.log")
    assert not (tmp_path / "broken.vvp").exists()


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError, match="missing source"):
        compile_bench([CASES / "logic_counts.sv", tmp_path / "absent.v"],
                      tmp_path / "absent.vvp", tmp_path / "absent.log")


def test_simulator_error_fails_despite_a_count(tmp_path):
    image = compile_bench([CASES / "logic_fatal.sv"], tmp_path / "fatal.vvp", tmp_path / "fatal.compile.log")
    with pytest.raises(LogicError, match="vvp failed"):
        simulate(image, tmp_path / "fatal.log")
    assert "failures = 0" in (tmp_path / "fatal.log").read_text()


def test_simulator_crash_fails(tmp_path):
    image = compile_bench([CASES / "logic_counts.sv"], tmp_path / "counts.vvp",
                          tmp_path / "counts.compile.log")
    image.write_bytes(image.read_bytes()[:200])
    with pytest.raises(LogicError, match="vvp failed"):
        simulate(image, tmp_path / "counts.log")


# BENCH ON REGISTERS THAT BREAK THE LOADING RULES

def bench_on(register, tmp_path, monkeypatch):
    sources, options, libraries = logic_bench.NETLISTS["rtl"]
    monkeypatch.setitem(logic_bench.NETLISTS, "rtl", ([CASES / register], options, libraries))
    output = logic_bench.run("trim_reg_bench", "rtl", tmp_path)
    failed = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert count(output, "failures") == len(failed)
    return failed


def test_bench_catches_a_swallowed_first_edge(tmp_path, monkeypatch):
    failed = bench_on("logic_trim_reg_late_release.sv", tmp_path, monkeypatch)
    for release in ("500 ns", "100 ns"):
        assert any(f"rst_n released {release} after sclk, held word: test_en, code = 0" in line
                   for line in failed)


def test_bench_catches_loads_of_whole_words_only(tmp_path, monkeypatch):
    failed = bench_on("logic_trim_reg_whole_words.sv", tmp_path, monkeypatch)
    for word in ("short word 00011 after 110101", "short word 11111 after 001010", "long word 1011001:"):
        assert any(word in line for line in failed), word


# COMMAND BENCH

def test_bench_without_gate_netlist_fails(tmp_path, monkeypatch, capsys):
    sources, options, libraries = logic_bench.NETLISTS["gates"]
    monkeypatch.setitem(logic_bench.NETLISTS, "gates", ([tmp_path / "absent.synth.v"], options, libraries))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        logic_bench.main()
    assert stop.value.code != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "absent.synth.v" in captured.err


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic_bench.main()
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""
