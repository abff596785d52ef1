# ==============================================================================
# test_logic_bench.py  --  parsing of the logic bench's output
# ==============================================================================
import hashlib
import json
import re
import tomllib

import pytest

import params_digest
from logic import LogicError, bench_failures, figure

CLEAN = """cases = 2
case lock_80mhz             PASS  state 5 lock 1 band 1
case no_band_fast           PASS  reference 116.681 MHz
failures = 0
"""

ONE_MISS = """cases = 2
case lock_80mhz             PASS  state 5 lock 1 band 1
case count_at_threshold     MISS  band 2 count 69
failures = 1
"""

FULL = """cases = 4
case no_band_fast           PASS  reference 116.719 MHz, state 6 lock 0 band 0 trim 0
case trim_out_of_range      MISS  state 6 lock 0 band 1 trim 0 err 207.55 ps vctl 1.255 V
case lock_40mhz             PASS  state 5 lock 1 band 7 trim 1 err 0.44 ps vctl 0.976 V
case no_band_slow           PASS  reference 27.061 MHz, state 6 lock 0 band 7 trim 0
failures = 1
"""


def test_clean_run_reads_zero():
    cases, failures = bench_failures(CLEAN)
    assert failures == 0
    assert len(cases) == 2


def test_listed_miss_is_counted():
    cases, failures = bench_failures(ONE_MISS)
    assert failures == 1
    assert sum(" MISS " in line for line in cases) == 1


def test_reset_figure_reads_its_own_value():
    assert figure("states_visited = 4\nunknown_outputs = 3\n", "unknown_outputs") == 3
    assert figure("unknown_outputs = 0\nstates_visited = 4\n", "states_visited") == 4


def test_missing_failures_fails():
    with pytest.raises(LogicError):
        bench_failures(CLEAN.replace("failures = 0\n", ""))


def test_no_case_fails():
    with pytest.raises(LogicError):
        bench_failures("failures = 0\n")


def test_failures_below_the_misses_fails():
    with pytest.raises(LogicError):
        bench_failures(ONE_MISS.replace("failures = 1", "failures = 0"))


def test_failures_not_last_fails():
    with pytest.raises(LogicError, match="last"):
        bench_failures(CLEAN.replace("cases = 2", "cases = 3") + "case late PASS\n")


# ------------------------------------------------------------------------------
# Cases printed against the cases held
# ------------------------------------------------------------------------------
def test_every_case_held_passes():
    cases, failures = bench_failures(FULL)
    assert len(cases) == 4
    assert failures == 1
    assert cases[-1].startswith("case no_band_slow ")


def test_missing_case_fails():
    short = FULL.replace("case no_band_slow           PASS  reference 27.061 MHz, state 6 lock 0 band 7 trim 0\n", "")
    with pytest.raises(LogicError, match="holds 4 cases and listed 3"):
        bench_failures(short)


def test_extra_case_fails():
    extra = FULL.replace("failures = 1", "case lock_60mhz             PASS  state 5 lock 1 band 3\nfailures = 1")
    with pytest.raises(LogicError, match="holds 4 cases and listed 5"):
        bench_failures(extra)


def test_repeated_case_fails():
    repeated = FULL.replace("case no_band_slow ", "case lock_40mhz    ")
    with pytest.raises(LogicError, match="more than once: lock_40mhz"):
        bench_failures(repeated)
    twice = FULL.replace("failures = 1", "case lock_40mhz             MISS  judged twice\nfailures = 2")
    with pytest.raises(LogicError, match="more than once: lock_40mhz"):
        bench_failures(twice.replace("cases = 4", "cases = 5"))


def test_missing_case_count_fails():
    with pytest.raises(LogicError, match="cases"):
        bench_failures(FULL.replace("cases = 4\n", ""))
    with pytest.raises(LogicError, match="cases"):
        bench_failures(FULL.replace("cases = 4", "cases = four"))


def test_garbled_figure_fails():
    with pytest.raises(LogicError):
        figure("unknown_outputs = x1\n", "unknown_outputs")
    with pytest.raises(LogicError):
        figure("unknown_outputs = 0\nunknown_outputs = 2\n", "unknown_outputs")


# ------------------------------------------------------------------------------
# Typical parameters and their sources
# ------------------------------------------------------------------------------
PARAMS = params_digest.ROOT / "tests" / "cases" / "model_params_tt.svh"

CONFIG = """[[cell]]
name      = "detector"
schematic = ["cells/detector.spice"]
layout    = "build/gds/detector.gds"

[[cell]]
name      = "ring"
schematic = ["cells/ring.spice"]
"""

RUN = """// ==============================================================================
// model_params.svh  --  block figures for the real-number model
// ==============================================================================
// Written by the model bench's characterisation at tt_027C_1v80. Do not edit.

    localparam real    VDD          =  1.800000e+00;  // corner supply, V
"""


def small_tree(root):
    files = {"benches/model.py": "import characterise\nimport numpy\n",
             "benches/logic.py": "import re\n",
             "benches/driver.spice": "* driver\n",
             "scripts/characterise.py": "from measure import edges\n",
             "scripts/measure.py": "edges = 1\n",
             "scripts/plots.py": "import measure\n",
             "cells/detector.spice": "* detector\n",
             "cells/ring.spice": "* ring\n",
             "layout/detector.py": "import klayout\n",
             "model/ring.sv": "module ring; endmodule\n",
             "rtl/mdll_ctrl.sv": "module mdll_ctrl; endmodule\n",
             "signoff/presample_clock.toml": CONFIG}
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)


def expected_digest(root, names):
    cells = {"cell": tomllib.loads(CONFIG)["cell"], "spice": {}}
    files = {name: hashlib.sha256((root / name).read_bytes()).hexdigest() for name in names}
    files["signoff/presample_clock.toml cells"] = hashlib.sha256(json.dumps(cells, sort_keys=True).encode()).hexdigest()
    text = "".join(f"{name}\0{files[name]}\n" for name in sorted(files))
    return hashlib.sha256(text.encode()).hexdigest(), len(files)


def test_parameter_file_matches_its_sources():
    text = PARAMS.read_text()
    value, count = params_digest.recorded(text)
    assert (value, count) == params_digest.digest(), \
        "cells or model sources changed since model_params_tt.svh was made; run make logic-params"


def test_parameter_file_names_its_run_and_netlists():
    text = PARAMS.read_text()
    assert "// Generated by   make logic-params\n" in text
    assert "// Run            signoff sim signoff/presample_clock.toml model --corner tt_027C_1v80\n" in text
    assert "// Extracted      detector (build/gds/detector.gds)\n" in text
    assert re.search(r"^// Schematic +ring, charge_pump, loop_filter, divider, bias, clock_buffer$", text, re.M)


def test_digest_covers_cells_models_and_imports(tmp_path):
    small_tree(tmp_path)
    names = ["benches/driver.spice", "benches/model.py", "cells/detector.spice", "cells/ring.spice",
             "layout/detector.py", "model/ring.sv", "rtl/mdll_ctrl.sv", "scripts/characterise.py",
             "scripts/measure.py"]
    assert params_digest.sources(tmp_path) == names
    assert params_digest.digest(tmp_path) == expected_digest(tmp_path, names)


@pytest.mark.parametrize("name", ["cells/ring.spice", "scripts/measure.py", "layout/detector.py", "model/ring.sv",
                                  "benches/model.py", "rtl/mdll_ctrl.sv"])
def test_digest_follows_a_changed_source(tmp_path, name):
    small_tree(tmp_path)
    before = params_digest.digest(tmp_path)
    (tmp_path / name).write_text((tmp_path / name).read_text() + "\n")
    assert params_digest.digest(tmp_path) != before


def test_digest_ignores_other_files_and_rows(tmp_path):
    small_tree(tmp_path)
    before = params_digest.digest(tmp_path)
    (tmp_path / "benches/logic.py").write_text("import os\n")
    (tmp_path / "scripts/plots.py").write_text("import os\n")
    config = tmp_path / "signoff/presample_clock.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname = "row"\n')
    assert params_digest.digest(tmp_path) == before


def test_digest_follows_a_drawn_cell(tmp_path):
    small_tree(tmp_path)
    before = params_digest.digest(tmp_path)
    config = tmp_path / "signoff/presample_clock.toml"
    config.write_text(config.read_text() + 'layout    = "build/gds/ring.gds"\n')
    assert params_digest.digest(tmp_path) != before


def test_digest_without_sources_fails(tmp_path):
    small_tree(tmp_path)
    for cell in (tmp_path / "cells").glob("*.spice"):
        cell.unlink()
    with pytest.raises(params_digest.DigestError, match="cells"):
        params_digest.digest(tmp_path)
    small_tree(tmp_path)
    (tmp_path / "signoff/presample_clock.toml").write_text("")
    with pytest.raises(params_digest.DigestError, match="no cell"):
        params_digest.digest(tmp_path)


def stamped(tmp_path, monkeypatch, netlist="* detector, extracted by Magic\n"):
    monkeypatch.setattr(params_digest, "commit", lambda root: "0123abc")
    small_tree(tmp_path)
    head = params_digest.header("signoff sim model", tmp_path)
    run = tmp_path / "run" / "model_params.svh"
    run.parent.mkdir()
    run.write_text(RUN)
    (run.parent / "cells.spice").write_text(netlist)
    return head, run


def test_stamp_puts_the_header_under_the_banner(tmp_path, monkeypatch):
    head, run = stamped(tmp_path, monkeypatch)
    target = tmp_path / "model_params_tt.svh"
    params_digest.stamp(head, run, target, tmp_path)
    lines = target.read_text().splitlines()
    assert lines[1].startswith("// model_params.svh")
    assert lines[4] == "// Generated by   make logic-params"
    assert lines[6] == "// Commit         0123abc"
    assert lines[7] == "// Extracted      detector (build/gds/detector.gds)"
    assert lines[8] == "// Schematic      ring"
    assert params_digest.recorded(target.read_text()) == params_digest.digest(tmp_path)
    assert lines[-1].lstrip().startswith("localparam real    VDD")


def test_stamp_without_the_run_file_fails(tmp_path, monkeypatch):
    head, run = stamped(tmp_path, monkeypatch)
    run.unlink()
    with pytest.raises(params_digest.DigestError, match="missing"):
        params_digest.stamp(head, run, tmp_path / "out.svh", tmp_path)


def test_stamp_after_a_source_changed_fails(tmp_path, monkeypatch):
    head, run = stamped(tmp_path, monkeypatch)
    (tmp_path / "cells/ring.spice").write_text("* ring, wider\n")
    with pytest.raises(params_digest.DigestError, match="changed"):
        params_digest.stamp(head, run, tmp_path / "out.svh", tmp_path)


def test_stamp_on_a_schematic_detector_fails(tmp_path, monkeypatch):
    head, run = stamped(tmp_path, monkeypatch, netlist="* detector\n.subckt detector refb fb\n")
    with pytest.raises(params_digest.DigestError, match="extracted detector"):
        params_digest.stamp(head, run, tmp_path / "out.svh", tmp_path)


def test_stamp_of_a_garbled_run_file_fails(tmp_path, monkeypatch):
    head, run = stamped(tmp_path, monkeypatch)
    run.write_text("    localparam real    VDD          =  1.8;\n")
    with pytest.raises(params_digest.DigestError, match="banner"):
        params_digest.stamp(head, run, tmp_path / "out.svh", tmp_path)


def test_header_without_one_digest_fails():
    with pytest.raises(params_digest.DigestError):
        params_digest.recorded("// Commit         0123abc\n")
    line = "// Source digest  sha256 " + "0" * 64 + " over 3 files\n"
    with pytest.raises(params_digest.DigestError):
        params_digest.recorded("// Commit         0123abc\n" + line + line)
    with pytest.raises(params_digest.DigestError, match="commit"):
        params_digest.recorded(line)
