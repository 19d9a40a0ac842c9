# ==============================================================================
# test_results_table.py   README results table from run values
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "results_table.py"
LIMITS = ROOT / "signoff" / "hagladder.limits.toml"

specification = importlib.util.spec_from_file_location("results_table", SCRIPT)
results_table = importlib.util.module_from_spec(specification)
specification.loader.exec_module(results_table)

DATE = "2026-01-05 at 14:20 UTC"


# ==============================================================================
# Helpers
# ==============================================================================

def run_script(values, readme, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), str(values), "--readme", str(readme), *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def readme_copy(tmp_path):
    path = tmp_path / "README.md"
    path.write_text((CASES / "results_readme.md").read_text())
    return path


def table_of(readme):
    """README table lines as {title: cells}."""
    lines = [line for line in readme.read_text().splitlines() if line.startswith("| ")][1:]
    return {cells[0]: cells[1:] for cells in
            ([cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines)}


def generate(tmp_path, values, *arguments):
    readme = readme_copy(tmp_path)
    result = run_script(values, readme, "--command", "signoff run signoff/hagladder.toml",
                        "--date", DATE, "--config", "tests/cases/results_schematic.toml", *arguments)
    assert result.returncode == 0, result.stderr
    return readme


def reversed_copy(source, target):
    header, *lines = source.read_text().splitlines()
    target.write_text("\n".join([header, *reversed(lines)]) + "\n")
    return target


# ==============================================================================
# Lines
# ==============================================================================

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_is_picked_in_either_order(tmp_path, order):
    values = CASES / "results_corners.csv"
    if order == "reversed":
        values = reversed_copy(values, tmp_path / "values.csv")
    table = table_of(generate(tmp_path, values))

    # limit, tt at 2 MHz, tt at 20 MHz, worst, netlist, status
    assert table["Passband edge after trim"] == [
        "within 3%", "0.745%", "-0.119%", "-2.95%, ss_cold, 20 MHz", "schematic", "met"]
    assert table["Passband ripple"] == [
        "at most 1 dB", "0.645 dB", "0.556 dB", "0.810 dB, ff_cold, 20 MHz", "schematic", "met"]
    assert table["Rejection, 2 to 10 times the edge"] == [
        "at least 40 dB", "47.8 dB", "52.6 dB", "45.8 dB, ff_cold, 2 MHz", "schematic", "met"]
    assert table["Supply rejection"] == [
        "at least 34 dB", "32.6 dB", "33.7 dB", "26.2 dB, ss_cold, 2 MHz", "schematic", "missed"]
    assert table["Power, 20 MHz setting, tt"] == [
        "at most 5.5 mW", "", "3.91 mW", "3.91 mW, tt, 20 MHz", "schematic", "met"]


def test_stretch_rows_gate_nothing(tmp_path):
    table = table_of(generate(tmp_path, CASES / "results_corners.csv"))
    assert table["Rejection, 2 to 10 times the edge (stretch)"] == [
        "at least 50 dB", "47.8 dB", "52.6 dB", "45.8 dB, ff_cold, 2 MHz", "schematic", "stretch, missed"]
    assert table["Supply rejection (stretch)"] == [
        "at least 45 dB", "", "", "", "", "stretch, not run"]


def test_missing_rows_and_samples_are_not_run(tmp_path):
    table = table_of(generate(tmp_path, CASES / "results_corners.csv"))
    assert table["Rejection, mismatch samples at tt"] == [
        "at least 35 dB", "45.0 dB", "", "45.0 dB, tt, 2 MHz, sample 2", "schematic",
        "not run at 20 MHz, tt 2 MHz (3 of 30 samples)"]
    for title in ("Two-tone selectivity, tt", "Two-tone selectivity", "Step residual (stability)",
                  "THD at a third of the edge, full scale", "Dynamic range, 10 kHz to the edge",
                  "Model edge against transistors"):
        assert table[title][-1] == "not run"


def test_typical_corner_alone_is_not_met(tmp_path):
    values = tmp_path / "values.csv"
    lines = (CASES / "results_corners.csv").read_text().splitlines()
    values.write_text("\n".join(line for line in lines if ",tt " in line or line.startswith("row")) + "\n")
    table = table_of(generate(tmp_path, values))
    assert table["Passband edge after trim"][-1] == "not run at ss_hot, ss_cold, ff_cold"
    assert table["Power, 20 MHz setting, tt"][-1] == "met"


def test_one_setting_missing_is_not_met(tmp_path):
    values = tmp_path / "values.csv"
    lines = (CASES / "results_corners.csv").read_text().splitlines()
    values.write_text("\n".join(line for line in lines if not line.startswith("edge_20m")) + "\n")
    table = table_of(generate(tmp_path, values))
    assert table["Passband edge after trim"] == [
        "within 3%", "0.745%", "", "2.90%, ss_hot, 2 MHz", "schematic", "not run at 20 MHz"]


def test_every_limits_row_is_on_one_line():
    corners, rows = results_table.read_limits(LIMITS)
    groups = results_table.line_groups(rows)
    named = [row.name for _, members in groups for row in members]
    assert sorted(named) == sorted(row.name for row in rows)
    assert len(groups) == 14


def test_row_of_no_line_takes_its_about_text(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text() + '\n[[spec]]\nname = "gain_2m"\nfigure = "ac.dc_gain_db"\n'
                      'min = -9\nunit = "dB"\nabout = "passband gain, 2 MHz setting"\nat = { fe_mhz = 2 }\n')
    table = table_of(generate(tmp_path, CASES / "results_corners.csv", "--limits", str(limits)))
    assert table["Passband gain, 2 MHz setting"] == ["at least -9 dB", "", "", "", "", "not run"]


@pytest.mark.parametrize("value, unit, text", [
    (0.745146, "%", "0.745%"),
    (-0.119282, "%", "-0.119%"),
    (47.7525, "dB", "47.8 dB"),
    (9.996, "dB", "10.0 dB"),
    (3.9123, "mW", "3.91 mW"),
    (0.0058, "%", "0.00580%"),
    (1234.5, "", "1230"),
    (0.0, "dB", "0 dB"),
])
def test_figures_keep_three_digits(value, unit, text):
    assert results_table.figure(value, unit) == text


# ==============================================================================
# Section text
# ==============================================================================

def test_section_names_run_and_netlist(tmp_path):
    readme = generate(tmp_path, CASES / "results_corners.csv")
    text = readme.read_text()
    opening = " ".join(text.split(results_table.BEGIN)[1].split("|")[0].split())
    assert opening.startswith("The figures below were made by `signoff run signoff/hagladder.toml` "
                           "(configuration tests/cases/results_schematic.toml) on 2026-01-05 at 14:20 UTC.")
    assert "Every figure is from the schematic with estimated wire loads." in opening
    assert text.startswith("# filter\n\n## 2. Results\n\n" + results_table.BEGIN + "\n")
    assert text.endswith(results_table.END + "\n\nText after the table.\n")
    assert "| old | table |" not in text


def test_extracted_cells_are_named(tmp_path):
    configuration = tmp_path / "drawn.toml"
    configuration.write_text(f'include = "{LIMITS}"\n[library]\ncells = ["bias", "core"]\n'
                             f'schematic = "build/xschem/{{cell}}.spice"\n'
                             f'[[cell]]\nname = "core"\nlayout = "build/core.mag"\n')
    readme = generate(tmp_path, CASES / "results_corners.csv", "--config", str(configuration))
    assert "from the extracted layout of core and the schematic of the other cells" in \
        " ".join(readme.read_text().split())
    assert table_of(readme)["Passband ripple"][4] == "schematic, core extracted"


@pytest.mark.parametrize("folder, command", [
    ("hagladder", "signoff run signoff/hagladder.toml"),
    ("hagladder.sim.ac+noise", "signoff sim signoff/hagladder.toml ac noise"),
])
def test_command_and_date_come_from_the_run_folder(tmp_path, folder, command):
    values = tmp_path / folder / "spec" / "values.csv"
    values.parent.mkdir(parents=True)
    values.write_text((CASES / "results_corners.csv").read_text())
    readme = readme_copy(tmp_path)
    result = run_script(values, readme)
    assert result.returncode == 0, result.stderr

    opening = " ".join(readme.read_text().split())
    assert f"made by `{command}`" in opening
    assert f"on {results_table.run_time(values)}." in opening


# ==============================================================================
# Failures leave the README untouched
# ==============================================================================

@pytest.mark.parametrize("case, message", [
    ("results_missing.csv", "results_missing.csv: cannot be read"),
    ("results_empty.csv", "results_empty.csv: empty file"),
    ("results_header_only.csv", "no values below the header"),
    ("results_unknown_row.csv", "line 3 names row 'edge_3m', which the limits file lacks"),
    ("results_garbled.csv", "line 3 holds '-0.11x', not a finite number"),
    ("results_unknown_netlist.csv", "line 3 has netlist 'hybrid'"),
])
def test_bad_values_fail(tmp_path, case, message):
    readme = readme_copy(tmp_path)
    before = readme.read_bytes()
    result = run_script(CASES / case, readme, "--command", "signoff run signoff/hagladder.toml")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert readme.read_bytes() == before


@pytest.mark.parametrize("line, message", [
    ("edge_2m,tt fe_mhz=2,nan,%,schematic", "'nan', not a finite number"),
    ("edge_2m,tt fe_mhz=2,,%,schematic", "'', not a finite number"),
    ("edge_2m,tt fe_mhz=2,0.7,dB,schematic", "gives edge_2m in 'dB'"),
    ("edge_2m,hot fe_mhz=2,0.7,%,schematic", "corner is not in the limits file"),
    ("edge_2m,tt fe_mhz=20,0.7,%,schematic", "none of its corners and settings"),
    ("power_20m,ss_hot fe_mhz=20,3.9,mW,schematic", "none of its corners and settings"),
    ("edge_2m,tt fe_mhz=2 seed 3,0.7,%,schematic", "has 'seed'"),
    ("edge_2m,tt fe_mhz=2,0.7,%", "2 has 4 fields"),
])
def test_garbled_lines_fail(tmp_path, line, message):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + line + "\n")
    readme = readme_copy(tmp_path)
    before = readme.read_bytes()
    result = run_script(values, readme, "--command", "signoff run signoff/hagladder.toml")
    assert result.returncode != 0
    assert message in result.stderr
    assert readme.read_bytes() == before


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(results_table.BEGIN, ""), "found 0 times"),
    (lambda text: text.replace(results_table.END, ""), "found 0 times"),
    (lambda text: text + results_table.BEGIN + "\n", "found 2 times"),
    (lambda text: text.replace(results_table.BEGIN, "@").replace(results_table.END, results_table.BEGIN)
     .replace("@", results_table.END), "comes before"),
])
def test_bad_markers_fail(tmp_path, edit, message):
    readme = readme_copy(tmp_path)
    readme.write_text(edit(readme.read_text()))
    before = readme.read_bytes()
    result = run_script(CASES / "results_corners.csv", readme, "--command", "signoff run x")
    assert result.returncode != 0
    assert message in result.stderr
    assert readme.read_bytes() == before


def test_folder_of_no_run_needs_command(tmp_path):
    readme = readme_copy(tmp_path)
    result = run_script(CASES / "results_corners.csv", readme)
    assert result.returncode != 0
    assert "give --command" in result.stderr


# ==============================================================================
# Datasheet table
# ==============================================================================

def datasheet_copy(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text((CASES / "results_datasheet.md").read_text())
    return path


def datasheet_of(path):
    """Datasheet table lines as {(title, setting): cells}."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("| ")][1:]
    return {(cells[0], cells[1]): cells[2:] for cells in
            ([cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines)}


def generate_both(tmp_path, values, *arguments):
    datasheet = datasheet_copy(tmp_path)
    readme = generate(tmp_path, values, "--datasheet", str(datasheet), *arguments)
    return readme, datasheet


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_datasheet_gives_every_corner_and_the_worst(tmp_path, order):
    values = CASES / "results_corners.csv"
    if order == "reversed":
        values = reversed_copy(values, tmp_path / "values.csv")
    _, datasheet = generate_both(tmp_path, values)
    table = datasheet_of(datasheet)

    # limit, tt, ss_hot, ss_cold, ff_cold, worst, netlist, status
    assert table[("Passband edge after trim", "2 MHz")] == [
        "within 3%", "0.745%", "2.90%", "-1.00%", "1.29%", "2.90%, ss_hot, 2 MHz", "schematic", "met"]
    assert table[("Passband edge after trim", "20 MHz")] == [
        "within 3%", "-0.119%", "0.400%", "-2.95%", "1.10%", "-2.95%, ss_cold, 20 MHz", "schematic", "met"]
    assert table[("Supply rejection", "20 MHz")] == [
        "at least 34 dB", "33.7 dB", "31.5 dB", "28.2 dB", "34.4 dB", "28.2 dB, ss_cold, 20 MHz",
        "schematic", "missed"]
    assert table[("Power, 20 MHz setting, tt", "20 MHz")] == [
        "at most 5.5 mW", "3.91 mW", "", "", "", "3.91 mW, tt, 20 MHz", "schematic", "met"]
    assert table[("Rejection, mismatch samples at tt", "2 MHz")] == [
        "at least 35 dB", "45.0 dB, worst of 3", "", "", "", "45.0 dB, tt, 2 MHz, sample 2", "schematic",
        "not run at tt 2 MHz (3 of 30 samples)"]
    assert table[("Rejection, 2 to 10 times the edge (stretch)", "2 MHz")][-1] == "stretch, missed"


def test_datasheet_has_every_row_at_every_setting(tmp_path):
    _, datasheet = generate_both(tmp_path, CASES / "results_corners.csv")
    table = datasheet_of(datasheet)
    corners, rows = results_table.read_limits(LIMITS)
    expected = sum(len(row.at.get("fe_mhz", [None])) for row in rows)
    assert len(table) == expected == 27
    assert table[("Step residual (stability)", "20 MHz")] == [
        "at most 1%", "not run", "not run", "not run", "not run", "", "", "not run"]
    assert table[("Two-tone selectivity, tt", "2 MHz")][1:5] == ["not run", "", "", ""]


def test_datasheet_and_readme_name_one_run(tmp_path):
    plain = generate(tmp_path, CASES / "results_corners.csv").read_text()
    readme, datasheet = generate_both(tmp_path, CASES / "results_corners.csv")
    assert readme.read_text() == plain

    text = datasheet.read_text()
    opening = " ".join(text.split(results_table.DATASHEET_BEGIN)[1].split("|")[0].split())
    run = ("The figures below were made by `signoff run signoff/hagladder.toml` (configuration "
           "tests/cases/results_schematic.toml) on 2026-01-05 at 14:20 UTC.")
    assert opening.startswith(run)
    assert run in " ".join(plain.split())
    assert text.endswith(results_table.DATASHEET_END + "\n\nText after the table.\n")
    assert "| old | table |" not in text


def test_datasheet_names_the_extracted_core(tmp_path):
    configuration = tmp_path / "drawn.toml"
    configuration.write_text(f'include = "{LIMITS}"\n[library]\ncells = ["bias", "core"]\n'
                             f'schematic = "build/xschem/{{cell}}.spice"\n'
                             f'[[cell]]\nname = "core"\nlayout = "build/core.mag"\n')
    _, datasheet = generate_both(tmp_path, CASES / "results_corners.csv", "--config", str(configuration))
    assert datasheet_of(datasheet)[("Passband ripple", "2 MHz")][6] == "extracted core, other cells schematic"


def test_model_rows_name_the_model(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "results_corners.csv").read_text() +
                      "model_edge_2m,tt fe_mhz=2,0.8,%,schematic\n"
                      "model_edge_2m,ss_hot fe_mhz=2,-1.2,%,schematic\n")
    readme, datasheet = generate_both(tmp_path, values)
    row = datasheet_of(datasheet)[("Model edge against transistors", "2 MHz")]
    assert row == ["at most 3%", "0.800%", "-1.20%", "not run", "not run", "0.800%, tt, 2 MHz",
                   "Verilog-A model", "not run at ss_cold, ff_cold"]
    assert table_of(readme)["Model edge against transistors"][4] == "Verilog-A model"
    assert "The model rows compare the Verilog-A model" in " ".join(datasheet.read_text().split())


def test_datasheet_without_markers_leaves_both_files(tmp_path):
    readme = readme_copy(tmp_path)
    datasheet = datasheet_copy(tmp_path)
    datasheet.write_text(datasheet.read_text().replace(results_table.DATASHEET_END, ""))
    before = readme.read_bytes(), datasheet.read_bytes()
    result = run_script(CASES / "results_corners.csv", readme, "--datasheet", str(datasheet),
                        "--command", "signoff run x")
    assert result.returncode != 0
    assert "found 0 times" in result.stderr
    assert (readme.read_bytes(), datasheet.read_bytes()) == before


def test_bad_values_leave_the_datasheet(tmp_path):
    readme = readme_copy(tmp_path)
    datasheet = datasheet_copy(tmp_path)
    before = datasheet.read_bytes()
    result = run_script(CASES / "results_garbled.csv", readme, "--datasheet", str(datasheet),
                        "--command", "signoff run x")
    assert result.returncode != 0
    assert "not a finite number" in result.stderr
    assert datasheet.read_bytes() == before


def test_own_rows_of_the_configuration(tmp_path):
    configuration = tmp_path / "own.toml"
    configuration.write_text('[[spec]]\nname = "model_ripple_2m"\nfigure = "model.model_ripple_db"\n'
                             'max = 1\nunit = "dB"\nat = { fe_mhz = 2 }\n')
    _, rows = results_table.read_limits(LIMITS, configuration)
    own = [row for row in rows if row.name == "model_ripple_2m"]
    assert len(own) == 1 and own[0].maximum == 1 and own[0].bench == "model"

    configuration.write_text('[[spec]]\nname = "ripple_2m"\nfigure = "ac.ripple_db"\nmax = 2\n')
    with pytest.raises(results_table.TableError, match="repeat"):
        results_table.read_limits(LIMITS, configuration)


def test_source_text_names_the_model_rows_once():
    rows = [results_table.Row("edge_2m", "%", "", -3, 3, {}, ["tt"], 0, False, "ac"),
            results_table.Row("model_edge_2m", "%", "", None, 3, {}, ["tt"], 0, False, "model")]
    values = [results_table.Value("edge_2m", "tt", (), None, 0.3, "schematic"),
              results_table.Value("model_edge_2m", "tt", (), None, 0.1, "configured")]
    text = results_table.source_text(rows, values, ["core"])
    assert text.startswith("Every transistor figure is from the extracted layout of core")
    assert text.count("Verilog-A model") == 1
    assert "Verilog-A" not in results_table.source_text(rows[:1], values[:1], ["core"])
