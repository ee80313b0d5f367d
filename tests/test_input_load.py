import hashlib
import tomllib
from pathlib import Path

import pytest

from lynx import input_load, lookup, netlist, ngspice, predict

DESIGN = "designs/first_cut.toml"

# hand check: measured over hand sum must lie within these, which a factor of 2 either way misses
LOWEST, HIGHEST = 0.75, 1.25


def round_figures() -> dict[str, float]:
    """A set of figures near those of the first cut at tt, each comfortably inside its check."""
    figures = {}
    for side, sign in input_load.SIGNS.items():
        for name in input_load.INPUTS:
            for frequency in input_load.FREQUENCIES:
                figures[f"c_stopped_{name}_{side}_{frequency}"] = 8.3
            for phase, value in (("stopped", 8.3), ("reset", 8.6), ("held", 37.7)):
                figures[f"c_{phase}_{name}_{side}_150ps"] = value
                figures[f"c_{phase}_{name}_{side}_300ps"] = value
            figures[f"q_decision_{name}_{side}"] = 21.0
            figures[f"q_period_{name}_{side}"] = -0.03
        figures[f"dq_most_{side}"] = 0.2
        figures[f"dq_least_{side}"] = -0.8
        figures[f"stage1_held_{side}"] = 1.2 * sign
        figures[f"s1_tail_reset_{side}"] = 0.615
        figures[f"s1_bp_reset_{side}"] = 1.198
        figures[f"s1_bn_reset_{side}"] = 1.198
    return figures


def log_text(figures: dict[str, float]) -> str:
    lines = [f"{name} = {value:g}" for name, value in figures.items()]
    return "\n".join(["Circuit: sense_latch input load bench", *lines, "Total analysis time (seconds) = 5.2", ""])


# reading the log

def test_every_figure_named_once():
    names = input_load.figure_names()
    assert len(names) == len(set(names)) == 56
    assert set(round_figures()) == set(names)


def test_complete_log_reads():
    figures = round_figures()
    assert input_load.read(log_text(figures), "run.log") == figures


def test_empty_log_fails():
    with pytest.raises(ngspice.MeasureError, match="run.log: ngspice printed no c_stopped_inp_up_30meg"):
        input_load.read("", "run.log")


def test_missing_figure_fails():
    figures = round_figures()
    del figures["c_reset_inn_down_150ps"]
    with pytest.raises(ngspice.MeasureError, match="ngspice printed no c_reset_inn_down_150ps"):
        input_load.read(log_text(figures), "run.log")


@pytest.mark.parametrize("line, error, message", [
    # an echo of a vector that ngspice never made prints the name and nothing after it
    ("c_reset_inp_up_150ps = ", input_load.InputLoadError, r"run.log:\d+: cannot read 'c_reset_inp_up_150ps ='"),
    ("c_reset_inp_up_150ps = 8.6 fF", input_load.InputLoadError, "cannot read 'c_reset_inp_up_150ps = 8.6 fF'"),
    ("c_reset_inp_up_150ps = nan", input_load.InputLoadError, "cannot read 'c_reset_inp_up_150ps = nan'"),
    ("c_reset_inp_up_150ps = 8.6e999", ngspice.MeasureError, "c_reset_inp_up_150ps is 8.6e999, not a finite number"),
    ("c_reset_inp_up_150ps = 8.6\nc_reset_inp_up_150ps = 8.7", ngspice.MeasureError, "printed twice"),
    ("still_c_reset_inp_up_150ps = failed", ngspice.MeasureError, "measure still_c_reset_inp_up_150ps failed"),
    ("Error: &c_reset_inp_up_150ps: no such variable.", ngspice.SimulationError, "no such variable"),
])
def test_garbled_figure_fails(line, error, message):
    text = log_text(round_figures()).replace("c_reset_inp_up_150ps = 8.6", line)
    with pytest.raises(error, match=message):
        input_load.read(text, "run.log")


# checks of each corner

def test_round_figures_pass():
    load = input_load.judge("tt", round_figures(), "run.log")
    assert load.capacitance[("reset", "inp")] == 8.6
    assert load.capacitance[("stopped", "inn")] == 8.3
    assert load.differential == {"up": 0.0, "down": 0.0}
    assert load.peak == {"up": -0.8, "down": -0.8}
    assert load.period == -0.03


@pytest.mark.parametrize("name, value, message", [
    ("c_stopped_inp_up_30meg", 8.3 * 1.021, "takes 8.4743 fF at 30meg and 8.3 fF at 100meg, more than 2% apart"),
    ("c_stopped_inn_down_300meg", 8.3 * 0.979, "at 300meg and 8.3 fF at 100meg, more than 2% apart"),
    ("c_stopped_inp_down_150ps", 8.3 * 1.051, "from the step and 8.3 fF at 100meg, more than 5% apart"),
    ("c_reset_inn_up_300ps", 8.6 * 1.101, "inn reset with inp up moves from 8.6 fF to 9.4686 fF between the windows"),
    ("c_held_inp_down_300ps", 37.7 * 0.899, "inp held with inp down moves from 37.7 fF"),
    ("c_held_inp_down_150ps", -1.0, "inp held with inp down is -1 fF, not a capacitance"),
    ("c_stopped_inp_up_100meg", 0.0, "inp with inp up at 100meg is 0 fF, not a capacitance"),
    ("stage1_held_up", 0.5 * 1.2 - 0.001, "stage 1 with inp up is \\+0.599 V apart at the held step"),
    ("stage1_held_down", 1.2, "stage 1 with inp down is \\+1.200 V apart"),
])
def test_figure_past_a_limit_fails(name, value, message):
    figures = round_figures()
    figures[name] = value
    with pytest.raises(input_load.InputLoadError, match=message):
        input_load.judge("tt", figures, "run.log")


@pytest.mark.parametrize("name, value", [
    ("c_stopped_inp_up_30meg", 8.3 * 1.019),
    ("c_stopped_inp_up_300meg", 8.3 * 0.981),
    ("c_stopped_inp_down_150ps", 8.3 * 0.951),
    ("c_reset_inn_up_300ps", 8.6 * 0.901),
    ("c_held_inp_down_300ps", 37.7 * 1.099),
    ("stage1_held_up", 0.5 * 1.2 + 0.001),
    ("stage1_held_down", -0.5 * 1.2 - 0.001),
])
def test_figure_just_inside_a_limit_passes(name, value):
    figures = round_figures()
    figures[name] = value
    input_load.judge("tt", figures, "run.log")


# picks

@pytest.mark.parametrize("values, key", [
    ({"up": 8.0, "down": 9.0}, "down"),
    ({"down": 9.0, "up": 8.0}, "down"),
    ({"up": 9.0, "down": 8.0}, "up"),
    ({"down": 8.0, "up": 9.0}, "up"),
])
def test_greatest_in_both_orders(values, key):
    assert input_load.greatest(values) == (key, values[key])


@pytest.mark.parametrize("values, key", [
    ({"most": 0.2, "least": -0.8}, "least"),
    ({"least": -0.8, "most": 0.2}, "least"),
    ({"most": 0.8, "least": -0.2}, "most"),
    ({"least": -0.2, "most": 0.8}, "most"),
])
def test_greatest_magnitude_in_both_orders(values, key):
    assert input_load.greatest(values, magnitude=True) == (key, values[key])


def test_greatest_tie_takes_the_first():
    assert input_load.greatest({"up": 8.0, "down": 8.0}) == ("up", 8.0)
    assert input_load.greatest({"most": 0.5, "least": -0.5}, magnitude=True) == ("most", 0.5)


def test_greatest_of_nothing_fails():
    with pytest.raises(input_load.InputLoadError, match="no values"):
        input_load.greatest({})


@pytest.mark.parametrize("up, down, expected", [(8.0, 9.0, 9.0), (9.0, 8.0, 9.0)])
def test_corner_takes_the_greater_sign(up, down, expected):
    figures = round_figures()
    for window in input_load.WINDOWS:
        figures[f"c_reset_inn_up_{window}"] = up
        figures[f"c_reset_inn_down_{window}"] = down
    figures["dq_most_down"], figures["dq_least_down"] = up / 10, -down / 10
    load = input_load.judge("tt", figures, "run.log")
    assert load.capacitance[("reset", "inn")] == expected
    assert abs(load.peak["down"]) == pytest.approx(expected / 10)


def test_period_takes_the_greatest_magnitude():
    figures = round_figures()
    figures["q_period_inn_down"] = 0.05
    figures["q_period_inp_up"] = -0.07
    assert input_load.judge("tt", figures, "run.log").period == -0.07


# corners, bench and command

def test_corners_are_those_of_the_specification(root):
    with open(root / "signoff" / "sense_latch.limits.toml", "rb") as file:
        corners = tomllib.load(file)["corner"]
    assert {corner["name"]: (corner["process"], corner["temp"]) for corner in corners} == predict.CORNERS
    assert {corner["vdd"] for corner in corners} == {predict.VDD}


@pytest.mark.parametrize("text, expected", [("all", list(predict.CORNERS)), ("ss_hot,tt", ["ss_hot", "tt"])])
def test_corners_of(text, expected):
    assert input_load.corners_of(text) == expected


@pytest.mark.parametrize("text", ["nokit_hot", "tt,tt", "", ","])
def test_bad_corners_fail(text):
    with pytest.raises(input_load.InputLoadError, match="--corners"):
        input_load.corners_of(text)


def test_bench_takes_the_common_mode_of_the_context(root, monkeypatch):
    context = netlist.context

    def with_common_mode(design, source):
        return {**context(design, source), "common_mode": "0.7"}

    monkeypatch.setattr(netlist, "context", with_common_mode)
    bench = input_load.render(root / DESIGN)[1]
    assert "Vinp_up inp_up 0 DC 0.7050 AC 0\nVinn_up inn_up 0 DC 0.7000 AC 0\n" in bench
    assert "Vinp_down inp_down 0 DC 0.6950 AC 0\n" in bench


def test_bench_without_a_common_mode_in_the_point_sits_at_0v9(root):
    bench = input_load.render(root / DESIGN)[1]
    assert "Vinn_up inn_up 0 DC 0.9000 AC 0\n" in bench


def test_unknown_corner_deck_fails():
    with pytest.raises(input_load.InputLoadError, match="unknown corner 'nokit_hot'"):
        input_load.deck("title\nbody\n", Path("cell.spice"), "nokit_hot")


def test_run_without_ngspice_fails_and_leaves_no_report(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "load.md"
    out.write_text("an earlier table\n")
    assert input_load.main(["--design", DESIGN, "--corners", "tt", "--folder", str(tmp_path / "run"),
                            "--out", str(out), "--cores", "1"]) == 1
    assert "ngspice not found on PATH" in capsys.readouterr().err
    assert not out.exists()


def test_missing_design_fails(tmp_path, capsys):
    assert input_load.main(["--design", str(tmp_path / "none.toml"), "--folder", str(tmp_path / "run")]) == 1
    assert "none.toml" in capsys.readouterr().err


# the first cut at tt against the device tables

@pytest.fixture(scope="module")
def first_cut(tmp_path_factory):
    root = Path(__file__).resolve().parent.parent
    values, loads = input_load.simulate(root / DESIGN, ["tt"], tmp_path_factory.mktemp("input_load"), 1)
    return values, loads[0]


@pytest.fixture(scope="module")
def nmos():
    folder = Path(__file__).resolve().parent.parent / "build" / "tables"
    # built by make tables, which make test runs first
    assert folder.is_dir(), f"{folder} missing, run make tables"
    return lookup.Tables(folder).table("sg13_lv_nmos", "tt", 27)


def terminal(nmos, quantity: str, device: dict, volts: dict[str, float]) -> float:
    pins = device["pins"]
    source = volts[pins["s"]]
    vsb = source - volts[pins["b"]]

    # the tail sits some 15 mV above the tables' last VSB of 0.6 V, where cgg moves by 4 % per 0.1 V
    vsb = min(vsb, float(nmos.axes["vsb"][-1]))
    return device["w"] * nmos.value(quantity, l_um=device["l"], vgs=volts[pins["g"]] - source,
                                     vds=volts[pins["d"]] - source, vsb=vsb) * 1e15


def test_reset_capacitance_against_the_tables(root, first_cut, nmos):
    values, load = first_cut
    figures = load.figures
    names = values["names"]
    devices = netlist.load_design(root / DESIGN)["device"]
    middle = float(values["common_mode"])
    tail = names["s1_tail"]
    volts = {names["s1_ap"]: middle + 0.005, names["s1_an"]: middle, "vss": 0.0, "vdd": predict.VDD, "ck1": 0.0,
             tail: figures["s1_tail_reset_up"], names["s1_bp"]: figures["s1_bp_reset_up"],
             names["s1_bn"]: figures["s1_bn_reset_up"]}

    # The gate sees cgd and cgb to nodes held still and cgs to the tail, which floats with the clock low.
    # The tail moves by cgs over the sum of the capacitances that reach it, so cgs^2 / C_tail is lost.
    gates = [device for device in devices if device["pins"]["g"] == names["s1_ap"]]
    cgg = sum(terminal(nmos, "cgg", device, volts) for device in gates)
    cgs = sum(terminal(nmos, "cgs", device, volts) for device in gates)
    on_tail = sum(terminal(nmos, "css" if device["pins"]["s"] == tail else "cdd", device, volts)
                  for device in devices if tail in (device["pins"]["d"], device["pins"]["s"]))
    hand = cgg - cgs ** 2 / on_tail
    measured = figures["c_reset_inp_up_150ps"]
    assert len(gates) == 2
    assert cgg == pytest.approx(11.6, abs=0.1)
    assert hand == pytest.approx(10.1, abs=0.1)
    assert LOWEST <= measured / hand <= HIGHEST


def test_held_capacitance_against_the_tables(root, first_cut, nmos):
    values, load = first_cut
    names = values["names"]
    devices = netlist.load_design(root / DESIGN)["device"]

    # after the decision the tail and both b nodes sit at ground, so every gate terminal but the gate is still
    gate = float(values["common_mode"]) + 0.005
    volts = {names["s1_ap"]: gate, names["s1_bp"]: 0.0, names["s1_tail"]: 0.0, "vss": 0.0}
    hand = sum(terminal(nmos, "cgg", device, volts) for device in devices if device["pins"]["g"] == names["s1_ap"])
    measured = load.figures["c_held_inp_up_150ps"]
    assert hand == pytest.approx(39.3, abs=0.1)
    assert LOWEST <= measured / hand <= HIGHEST


def test_first_cut_kickback_at_tt(first_cut):
    load = first_cut[1]
    assert 15 < load.charge[("up", "inp")] < 30
    assert abs(load.differential["up"]) < abs(load.peak["up"])
    assert abs(load.period) < 0.01 * load.charge[("up", "inp")]


def test_report_names_the_run_and_every_corner(root):
    values = input_load.render(root / DESIGN)[2]
    loads = [input_load.judge(corner, round_figures(), "run.log") for corner in ("tt", "ss_hot")]
    loads[1].capacitance[("held", "inn")] = 40.0
    text = input_load.report(values, loads, Path(DESIGN), Path("build/input_load"), "python -m lynx.input_load",
                             input_load.datetime.date(2026, 1, 2))
    lines = text.splitlines()
    assert lines[0] == f"<!-- generated by lynx.input_load from {DESIGN}; do not edit -->"
    assert f"Schematic of `{DESIGN}` (first cut), run on 2026-01-02 with `python -m lynx.input_load`." in lines
    rows = [line for line in lines if line.startswith("| tt |") or line.startswith("| ss_hot |")]
    assert rows[0] == ("| tt | 8.60 / 8.60 | 37.70 / 37.70 | 8.30 / 8.30 | 21.00 / 21.00 | 21.00 / 21.00 "
                       "| +0.00 / +0.00 | -0.80 / -0.80 | -0.03 |")
    assert len(rows) == 2
    assert "held capacitance 40.00 fF at ss_hot" in text


# extracted netlist

SMALL = "input_load/small.spice"
SMALL_GATES = [input_load.Device("x0", "sg13_lv_nmos"), input_load.Device("x1", "sg13_lv_nmos")]


def extracted_case(cases, tmp_path, old: str = "", new: str = "") -> Path:
    text = (cases / SMALL).read_text()
    if old:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return path


def test_extracted_netlist_is_copied_with_its_gates_and_wiring(root, cases, tmp_path):
    source = cases / SMALL
    extracted = input_load.take_extracted(source, input_load.point(root / DESIGN), tmp_path / "run", "a run")
    assert extracted.gates == SMALL_GATES
    assert extracted.wiring == pytest.approx(1.5e-15)
    assert extracted.copy == tmp_path / "run" / "extracted" / "sense_latch.spice"
    assert extracted.copy.read_bytes() == source.read_bytes()
    assert extracted.digest == hashlib.sha256(source.read_bytes()).hexdigest()
    assert (extracted.source, extracted.run) == (source, "a run")


PORTS = ".subckt sense_latch ck inp inn q qb vdd vss\n"


@pytest.mark.parametrize("old, new, message", [
    (PORTS, ".subckt sense_amp ck inp inn q qb vdd vss\n",
     "no subcircuit sense_latch, which .*first_cut.toml names, only sense_amp"),
    (PORTS, ".subckt sense_latch ck inp inn q qb vss vdd\n",
     "has the ports ck inp inn q qb vss vdd, and .*first_cut.toml has ck inp inn q qb vdd vss"),
    (PORTS, ".subckt sense_latch ck inp inn q qb vdd\n", "has the ports ck inp inn q qb vdd, and"),
    (PORTS, ".subckt sense_latch ck inp inn q qb vdd vss en\n", "has the ports ck inp inn q qb vdd vss en, and"),
    (PORTS, "", r"no \.subckt, expected one subcircuit"),
    (".ends sense_latch\n", ".ends sense_latch\n.subckt other a b\n.ends other\n", "a second subcircuit"),
    (".ends sense_latch\n", "", "subcircuit sense_latch has no .ends"),
    ("Cw0 inp__t0 vss 0.5f", "Cw0 inp__t0 vss 5", "above 1 pF"),
    # the hub of the tail's pieces, which the bench probes
    ("s1_tail s1_tail__", "s1_tail__t3 s1_tail__", "sense_latch has no node s1_tail, which the bench probes"),
    (" inp__t", " inn__t", "no device has its gate on inp"),
    ("X4 s1_xn s1_xp s1_bn vss", "X4 s1_xn s1_xp inp__t0 vss", "inp reaches a terminal other than a gate"),
])
def test_bad_extracted_netlist_fails(root, cases, tmp_path, old, new, message):
    path = extracted_case(cases, tmp_path, old, new)
    with pytest.raises(input_load.InputLoadError, match=message):
        input_load.take_extracted(path, input_load.point(root / DESIGN), tmp_path / "run", "a run")
    assert not (tmp_path / "run" / "extracted").exists()


def test_design_point_without_a_probed_name_fails(root, cases, tmp_path):
    values = input_load.point(root / DESIGN)
    values["names"] = {name: net for name, net in values["names"].items() if name != "s1_xp"}
    with pytest.raises(input_load.InputLoadError, match=r"first_cut.toml: \[names\] has no s1_xp, which the bench"):
        input_load.take_extracted(cases / SMALL, values, tmp_path / "run", "a run")


@pytest.mark.parametrize("arguments, message", [
    (["--netlist", "tests/cases/input_load/none.spice", "--run", "a run"],
     "extracted netlist missing: tests/cases/input_load/none.spice"),
    (["--netlist", f"tests/cases/{SMALL}"], "--netlist needs --run"),
    (["--run", "a run"], "no --netlist is given"),
])
def test_extracted_run_that_cannot_start_fails_and_leaves_no_report(root, tmp_path, monkeypatch, capsys,
                                                                    arguments, message):
    monkeypatch.chdir(root)
    out = tmp_path / "load.md"
    out.write_text("an earlier table\n")
    assert input_load.main(["--design", DESIGN, *arguments, "--corners", "tt", "--folder", str(tmp_path / "run"),
                            "--out", str(out), "--cores", "1"]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_wrong_ports_fail_from_the_command(root, cases, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    path = extracted_case(cases, tmp_path, "q qb vdd vss\n", "qb q vdd vss\n")
    assert input_load.main(["--design", DESIGN, "--netlist", str(path), "--run", "a run", "--corners", "tt",
                            "--folder", str(tmp_path / "run"), "--cores", "1"]) == 1
    assert "has the ports ck inp inn qb q vdd vss, and designs/first_cut.toml has" in capsys.readouterr().err


def extracted_small(cases) -> input_load.Extracted:
    return input_load.Extracted(cases / SMALL, Path("run/extracted/sense_latch.spice"), "ab" * 32, "a run",
                                SMALL_GATES, 1.5e-15)


def test_extracted_bench_reads_the_gates_on_inp(root, cases):
    bench = input_load.render(root / DESIGN, extracted_small(cases))[1]
    vector = "@n.xup.x1.nsg13_lv_nmos"
    assert bench.splitlines()[0].endswith(f"on the extracted netlist {(cases / SMALL).as_posix()}")
    assert f"let gate_x1 = 1e15 * ({vector}[cgg] + {vector}[cgsol] + {vector}[cgdol])\n" in bench
    assert 'echo "gate_x0 = $&gate_x0"\n' in bench
    assert "gate_" not in input_load.render(root / DESIGN)[1]


def test_missing_gate_figure_fails():
    figures = {**round_figures(), "gate_x0": 4.1}
    with pytest.raises(ngspice.MeasureError, match="ngspice printed no gate_x1"):
        input_load.read(log_text(figures), "run.log", ["gate_x0", "gate_x1"])


# hand check of an extracted netlist: gates 6.8 fF and wiring 1.5 fF make 8.3 fF, the round capacitance

def hand_load(measured: float, gate: float = 3.4) -> input_load.Load:
    figures = {**round_figures(), "gate_x0": gate, "gate_x1": gate, "c_stopped_inp_up_100meg": measured}
    return input_load.Load("tt", figures, {}, {}, {}, {}, 0.0)


def test_round_hand_check_passes(cases):
    hand = input_load.hand_check(extracted_small(cases), hand_load(8.3))
    assert (hand.corner, hand.gates, hand.wiring, hand.measured) == ("tt", 6.8, pytest.approx(1.5), 8.3)
    assert hand.ratio == pytest.approx(1.0)


@pytest.mark.parametrize("ratio", [0.751, 1.249])
def test_hand_check_just_inside_passes(cases, ratio):
    input_load.hand_check(extracted_small(cases), hand_load(8.3 * ratio))


@pytest.mark.parametrize("ratio, shown", [(0.749, "0.749"), (1.251, "1.251"), (0.5, "0.500"), (2.0, "2.000")])
def test_hand_check_past_a_limit_fails(cases, ratio, shown):
    with pytest.raises(input_load.InputLoadError, match=f"make 8.30 fF by hand, a ratio of {shown}, outside 0.75"):
        input_load.hand_check(extracted_small(cases), hand_load(8.3 * ratio))


def test_hand_check_without_gate_capacitance_fails(cases):
    with pytest.raises(input_load.InputLoadError, match="the gates on inp take 0 fF at the operating point"):
        input_load.hand_check(extracted_small(cases), hand_load(8.3, gate=0.0))


def test_extracted_report_names_the_netlist_and_the_hand_check(root, cases):
    extracted = extracted_small(cases)
    values = input_load.render(root / DESIGN, extracted)[2]
    loads = [input_load.judge("tt", round_figures(), "run.log")]
    hand = input_load.hand_check(extracted, hand_load(8.3))
    text = input_load.report(values, loads, Path(DESIGN), Path("build/input_load_extracted"),
                             "python -m lynx.input_load", input_load.datetime.date(2026, 1, 2), hand)
    lines = text.splitlines()
    source = (cases / SMALL).as_posix()
    assert lines[0] == f"<!-- generated by lynx.input_load from {DESIGN} and {source}; do not edit -->"
    assert lines[1] == "# Sense latch input load, extracted"
    assert f"Extracted netlist `{source}` (sha256 abababababab) from a run," in lines
    assert (f"with the common mode and net names of `{DESIGN}` (first cut), run on 2026-01-02 with "
            "`python -m lynx.input_load`.") in lines
    assert "on the copy of the netlist in `run/extracted/sense_latch.spice`" in text
    assert "| tt | 8.60 / 8.60 | 37.70 / 37.70 | 8.30 / 8.30 | 21.00 / 21.00 | 21.00 / 21.00 " in text
    assert lines[-1] == "| tt | 6.80 | 1.50 | 8.30 | 8.30 | 1.00 |"


# the first cut's schematic as an extracted netlist with wiring on the inputs, at tt

WIRING = "Cw0 inp vss 2f\nCw1 inp inn 1f\n"


@pytest.fixture(scope="module")
def wired(tmp_path_factory):
    root = Path(__file__).resolve().parent.parent
    folder = tmp_path_factory.mktemp("input_load_wired")
    path = folder / "sense_latch.spice"
    path.write_text(input_load.render(root / DESIGN)[0].replace(".ends", WIRING + ".ends"))
    values, loads = input_load.simulate(root / DESIGN, ["tt"], folder / "run", 1, path, "a run")
    return values, loads[0]


@pytest.mark.parametrize("name, added", [
    ("c_stopped_inp_up_100meg", 3.0),
    ("c_stopped_inn_down_100meg", 1.0),
    ("c_reset_inp_down_150ps", 3.0),
    ("c_held_inp_up_150ps", 3.0),
    ("c_held_inn_up_150ps", 1.0),
])
def test_wiring_adds_to_the_schematic_capacitance(first_cut, wired, name, added):
    assert wired[1].figures[name] - first_cut[1].figures[name] == pytest.approx(added, abs=0.01)


def test_wired_schematic_passes_the_hand_check(wired):
    values, load = wired
    extracted = values["extracted"]
    hand = input_load.hand_check(extracted, load)
    assert [device.name for device in extracted.gates] == ["xs1_in_p_a", "xs1_in_p_b"]
    assert hand.wiring == pytest.approx(3.0)
    assert input_load.HAND[0] <= hand.ratio <= input_load.HAND[1]
