import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SYMBOL = ROOT / "views" / "correlator.sym"

PORTS = ("RFP RFN LOP LON LOCM OUTP OUTN INTP INTN DUMP "
         "TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS").split()
DIRECTIONS = {**dict.fromkeys("RFP RFN LOP LON DUMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS".split(), "in"),
              **dict.fromkeys("LOCM OUTP OUTN INTP INTN".split(), "out"),
              "VDD": "inout", "VSS": "inout"}


# xschem symbol

class SymbolError(Exception):
    pass


def xschem_instance(symbols, tmp_path):
    """Netlist the committed testbench against the symbols in a folder and return X1's nets.

    HOME points into tmp_path because xschem writes ~/.xschem on its first start, and
    the library path is set by our own rc file so that no user setting takes part.
    """
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    home, out = tmp_path / "home", tmp_path / "netlist"
    home.mkdir()
    out.mkdir()
    rc = tmp_path / "xschemrc"
    rc.write_text(f"set XSCHEM_LIBRARY_PATH {symbols}:${{XSCHEM_SHAREDIR}}/xschem_library/devices\n")
    bench = tmp_path / "correlator_tb.sch"
    shutil.copy(CASES / "correlator_tb.sch", bench)

    result = subprocess.run(["xschem", "-q", "-x", "-r", "-n", "-s", "--rcfile", str(rc), "-o", str(out), str(bench)],
                            cwd=tmp_path, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True, timeout=120)
    netlist = out / "correlator_tb.spice"
    if result.returncode or not netlist.is_file():
        raise SymbolError(f"xschem gave {result.returncode}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")

    text = re.sub(r"\n\+", " ", netlist.read_text())
    lines = [line.split() for line in text.splitlines() if line.upper().startswith("X1 ")]
    if len(lines) != 1:
        raise SymbolError(f"expected one X1 line in the netlist:\n{netlist.read_text()}")
    words = lines[0]
    if words[-1] != "correlator":
        raise SymbolError(f"X1 calls {words[-1]}, not correlator")
    return words[1:-1]


def check_symbol(symbols, tmp_path):
    nets = xschem_instance(symbols, tmp_path)
    expected = [f"net_{port.lower()}" for port in PORTS]
    if nets != expected:
        raise SymbolError(f"X1 connects {' '.join(nets)}, not {' '.join(expected)}")


def test_symbol_netlists_in_port_order(tmp_path):
    check_symbol(SYMBOL.parent, tmp_path)


def test_symbol_pin_directions():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", SYMBOL.read_text(), re.M)
    assert dict(pins) == DIRECTIONS
    assert [name for name, _ in pins] == PORTS


def test_missing_symbol_fails(tmp_path):
    empty = tmp_path / "symbols"
    empty.mkdir()
    with pytest.raises(SymbolError, match="gave"):
        check_symbol(empty, tmp_path)


def test_symbol_without_a_pin_fails(tmp_path):
    symbols = tmp_path / "symbols"
    symbols.mkdir()
    text = SYMBOL.read_text()
    cut = re.sub(r"^B 5 .*\{name=IBIAS .*\n", "", text, flags=re.M)
    assert cut != text
    (symbols / "correlator.sym").write_text(cut)
    with pytest.raises(SymbolError, match="not net_rfp"):
        check_symbol(symbols, tmp_path)


# datasheet

DATASHEET_CASES = CASES / "datasheet"


class DatasheetFailed(Exception):
    pass


def write_datasheet(tmp_path, **inputs):
    """Run the generator on the committed small case, with any input replaced, and return its text."""
    from mazetta.views import datasheet

    paths = {name: DATASHEET_CASES / file for name, file in
             (("values", "values.csv"), ("report", "report.json"), ("study", "study.rst"), ("limits", "limits.toml"))}
    for name, text in inputs.items():
        paths[name] = tmp_path / f"{name}.input"
        paths[name].write_text(text)
    out = tmp_path / "datasheet.md"
    argv = [f"--{name}={path}" for name, path in paths.items()] + [f"--out={out}"]
    if datasheet.main(argv):
        raise DatasheetFailed
    return out.read_text()


def case_text(name):
    return (DATASHEET_CASES / name).read_text()


def test_datasheet_matches_expected(tmp_path):
    assert write_datasheet(tmp_path) == case_text("expected.md")


def test_datasheet_without_values_fails(tmp_path, capsys):
    from mazetta.views import datasheet

    argv = [f"--values={tmp_path / 'values.csv'}", f"--out={tmp_path / 'datasheet.md'}"]
    assert datasheet.main(argv) == 1
    assert "cannot read sign-off values" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_datasheet_without_the_trim_plot_fails(tmp_path, capsys):
    from mazetta.views import datasheet

    plot = tmp_path / "correlation.svg"
    plot.write_text("<svg/>")
    paths = {name: DATASHEET_CASES / file for name, file in
             (("values", "values.csv"), ("report", "report.json"), ("study", "study.rst"), ("limits", "limits.toml"))}
    argv = [f"--{name}={path}" for name, path in paths.items()] + [f"--plot={plot}", f"--out={tmp_path / 'sheet.md'}"]
    assert datasheet.main(argv) == 1
    assert "trim.svg" in capsys.readouterr().err
    assert not (tmp_path / "sheet.md").exists()


@pytest.mark.parametrize("old, new", [
    ("gain,ss_hot,2.1215383836,V/V,layout", "gain,ss_hot,2.12.15,V/V,layout"),
    ("gain,ss_hot,2.1215383836,V/V,layout", "gain,ss_hot,2.1215383836,V/V"),
    ("gain,ss_hot,2.1215383836,V/V,layout", "gain,ss_hot,2.1215383836,mV,layout"),
    ("gain,ss_hot,2.1215383836,V/V,layout", "gain,ss_hot,2.1215383836,V/V,schematic"),
    ("gain,ss_hot,2.1215383836,V/V,layout", "gain,ss_hot,nan,V/V,layout"),
    ("gain,ss_hot,2.1215383836,V/V,layout", "gain,tt,2.1215383836,V/V,layout"),
    ("gain,ss_hot,2.1215383836,V/V,layout", "gian,ss_hot,2.1215383836,V/V,layout"),
    ("row,where,value,unit,netlist", "row,where,value,unit"),
])
def test_garbled_values_fail(tmp_path, capsys, old, new):
    text = case_text("values.csv")
    assert old in text
    with pytest.raises(DatasheetFailed):
        write_datasheet(tmp_path, values=text.replace(old, new))
    assert "values" in capsys.readouterr().err


def test_row_missing_from_values_fails(tmp_path, capsys):
    text = "".join(line for line in case_text("values.csv").splitlines(keepends=True)
                   if not line.startswith("supply_current,"))
    with pytest.raises(DatasheetFailed):
        write_datasheet(tmp_path, values=text)
    assert "supply_current has no value" in capsys.readouterr().err


def test_corner_missing_from_a_row_fails(tmp_path, capsys):
    text = case_text("values.csv").replace("gain,ff_cold,2.3969492089,V/V,layout\n", "")
    with pytest.raises(DatasheetFailed):
        write_datasheet(tmp_path, values=text)
    assert "none at ff_cold" in capsys.readouterr().err


def test_worst_of_a_min_row_in_both_orders():
    from mazetta.views.datasheet import worst

    row = {"name": "gain", "min": 2.0, "unit": "V/V"}
    assert worst(row, [(2.2, "tt"), (2.1, "ss_hot")]) == (2.1, "ss_hot")
    assert worst(row, [(2.1, "ss_hot"), (2.2, "tt")]) == (2.1, "ss_hot")


def test_worst_of_a_max_row_in_both_orders():
    from mazetta.views.datasheet import worst

    row = {"name": "supply_current", "max": 1.5, "unit": "mA"}
    assert worst(row, [(1.1, "tt"), (1.2, "ss_hot")]) == (1.2, "ss_hot")
    assert worst(row, [(1.2, "ss_hot"), (1.1, "tt")]) == (1.2, "ss_hot")


def test_negative_value_of_a_lone_max_row_is_worst():
    from mazetta.views.datasheet import margin, worst

    row = {"name": "trim_step", "max": 2, "unit": "mV"}
    assert worst(row, [(1.5, "tt"), (-0.1, "ss_hot")]) == (-0.1, "ss_hot")
    assert margin(row, -0.1) < 0


@pytest.mark.parametrize("old, new, line", [
    # min row just under and just over its limit
    ("gain,ss_hot,2.1215383836", "gain,ss_hot,1.999",
     "| gain | at least 2 V/V | 1.999 at ss_hot | -0.00100 (-0.050 %) |"),
    ("gain,ss_hot,2.1215383836", "gain,ss_hot,2.001",
     "| gain | at least 2 V/V | 2.001 at ss_hot | +0.00100 (+0.050 %) |"),
    # max row just over and just under
    ("supply_current,ss_hot,1.1422453498", "supply_current,ss_hot,1.501",
     "| supply_current | at most 1.5 mA | 1.501 at ss_hot | -0.00100 (-0.067 %) |"),
    ("supply_current,ss_hot,1.1422453498", "supply_current,ss_hot,1.499",
     "| supply_current | at most 1.5 mA | 1.499 at ss_hot | +0.00100 (+0.067 %) |"),
])
def test_margin_just_past_each_limit(tmp_path, old, new, line):
    text = write_datasheet(tmp_path, values=case_text("values.csv").replace(old, new))
    assert line in text


@pytest.mark.parametrize("old, new", [
    ('"not_run": []', '"not_run": ["spec"]'),
    ('"verdict": "OPEN",', ""),
    ('"version": "1.6c",', '"version": "1.6c",,'),
    ('"pending": "the static bench has no 64-code trim sweep yet (the DAC is not drawn)"', '"pending": ""'),
])
def test_unusable_report_fails(tmp_path, old, new):
    text = case_text("report.json")
    assert old in text
    with pytest.raises(DatasheetFailed):
        write_datasheet(tmp_path, report=text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("1.216 (ss_hot)           met", "1.216 (hot)              met"),
    ("1.216 (ss_hot)           met", "1,216 (ss_hot)           met"),
    ("<= 1.5 mA  1.216", "<= 1.6 mA  1.216"),
    ("unmet (pending)\nsupply", "unmet (later)  \nsupply"),
    ("not printed (2 corners)  unmet (pending)", "not printed (2 corners)  met            "),
    ("- area (correlator.area_um2)", "- aera (correlator.area_um2)"),
    ("The study was run with", "The study ran with"),
    ("Row             Limit", "Row             Limits"),
    ("trim_step       <= 2 mV", "trim_step       <= 2 mV  "),
])
def test_garbled_study_fails(tmp_path, capsys, old, new):
    text = case_text("study.rst")
    assert old in text
    with pytest.raises(DatasheetFailed):
        write_datasheet(tmp_path, study=text.replace(old, new))
    assert "study" in capsys.readouterr().err


def study_argv(tmp_path, *studies):
    paths = {name: DATASHEET_CASES / file for name, file in
             (("values", "values.csv"), ("report", "report.json"), ("limits", "limits.toml"))}
    return [f"--{name}={path}" for name, path in paths.items()] + \
        ["--study", *(str(DATASHEET_CASES / study) for study in studies), f"--out={tmp_path / 'sheet.md'}"]


def test_a_second_study_fills_the_rows_it_judges(tmp_path):
    from mazetta.views import datasheet

    assert datasheet.main(study_argv(tmp_path, "study.rst", "study_correlation.rst")) == 0
    text = (tmp_path / "sheet.md").read_text()
    # 20.1 ps against at most 10: 10.1 ps past it, 101 percent of the limit
    row = next(line for line in text.splitlines() if line.startswith("| correlation_peak |"))
    assert row.endswith("| 20.10 at ss_hot | -10.1 (-101 %) |")
    assert "| 1.216 at ss_hot |" in next(line for line in text.splitlines() if line.startswith("| supply_current |"))
    assert text.count("The temperature study was run with") == 2


def test_a_row_judged_by_two_studies_fails(tmp_path, capsys):
    from mazetta.views import datasheet

    assert datasheet.main(study_argv(tmp_path, "study.rst", "study.rst")) == 1
    assert "judged in an earlier report too" in capsys.readouterr().err
    assert not (tmp_path / "sheet.md").exists()


def test_symbol_unlike_the_configuration_fails(tmp_path):
    from mazetta.views import datasheet

    swapped = SYMBOL.read_text().replace("{name=OUTP dir=out}", "{name=OUTX dir=out}")
    (tmp_path / "correlator.sym").write_text(swapped)
    with pytest.raises(datasheet.DatasheetError, match="not the configuration's"):
        datasheet.read_symbol(tmp_path / "correlator.sym", PORTS)


def test_bench_conditions_match_the_decks():
    from mazetta.views import datasheet

    for deck in ("static", "small_signal", "large_signal"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert re.search(rf"\bibias={datasheet.IBIAS_UA}u\b", text), deck
    for deck in ("small_signal", "large_signal"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert re.search(rf"^cloadp outp 0 {datasheet.LOAD_FF}f$", text, re.M), deck
        assert re.search(rf"^cloadn outn 0 {datasheet.LOAD_FF}f$", text, re.M), deck
    # the template's swing: the held split, the square wave and the limited pulse
    volts = datasheet.TEMPLATE_MV / 1000
    assert re.search(rf"^\.param lo_split={volts:g} ", (ROOT / "benches/small_signal.sp").read_text(), re.M)
    assert re.search(rf"^elo lo split square 0 {volts:g}$", (ROOT / "benches/large_signal.sp").read_text(), re.M)
    assert re.search(rf"^TEMPLATE_V = {volts:g}$", (ROOT / "benches/correlation_pulse.py").read_text(), re.M)


def test_both_ends_of_a_3sigma_row_are_read_and_the_upper_one_is_worst():
    from mazetta.views import datasheet

    row = {"name": "trimmed_offset", "max": 5, "statistic": "3sigma"}
    for found in ([(-1.56, "tt, 3sigma"), (1.38, "tt, 3sigma")], [(1.38, "tt, 3sigma"), (-1.56, "tt, 3sigma")]):
        assert datasheet.worst(row, found) == (1.38, "tt, 3sigma")


def configuration(tmp_path, library):
    text = (ROOT / "signoff" / "correlator.toml").read_text()
    start, end = text.index("[library]"), text.index("[[cell]]")
    path = tmp_path / "correlator.toml"
    path.write_text(text[:start].split("[vars]")[0] + library + "\n" + text[end:])
    return path


def test_the_datasheet_names_our_own_extraction():
    from mazetta.views import datasheet

    assert datasheet.read_config(ROOT / "signoff" / "correlator.toml")[1] == datasheet.OWN_EXTRACTION


@pytest.mark.parametrize("library, phrase", [
    ('[library]\nparasitics = "c"\n', "capacitance only"),
    ('[library]\nparasitics = "rc"\n', "resistance and capacitance"),
    ('[library]\nparasitics = "c"\nextracted = "build/extracted/correlator_rc.spice"\n', "our own extraction"),
    ('[vars]\nextracted = ""\n[library]\nparasitics = "c"\nextracted = "$extracted"\n', "capacitance only"),
])
def test_the_datasheet_names_the_extraction_judged(tmp_path, library, phrase):
    from mazetta.views import datasheet

    assert datasheet.read_config(configuration(tmp_path, library))[1].startswith(phrase)


@pytest.mark.parametrize("library", ['[library]\nparasitics = "c"\nextracted = "$nothing"\n',
                                     '[library]\nparasitics = "lumped"\n'])
def test_a_garbled_extraction_fails(tmp_path, library):
    from mazetta.views import datasheet

    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_config(configuration(tmp_path, library))
