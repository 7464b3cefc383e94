import pytest

from doc import results

CONFIG = '''include = "limits.toml"
[[spec]]
name = "own"
figure = "b.y"
max = 50
unit = "uA"
'''
LIMITS = '''[[spec]]
name = "gain"
figure = "b.x"
min = 0.784
max = 0.816
unit = "V"
[[spec]]
name = "peak"
figure = "b.p"
max = 0.44
unit = "V"
'''


def folder(tmp_path, lines):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "c.toml").write_text(CONFIG.replace('"limits.toml"', '"signoff/limits.toml"'))
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    (tmp_path / "pending").write_text("c:spec:peak        over by 0.1 V\nci_cpu   over\n")
    return [tmp_path / "values.csv", tmp_path / "signoff" / "c.toml", tmp_path / "pending"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_row_gives_its_range_at_each_corner_whatever_the_order(tmp_path, order):
    lines = ["gain,tt vdd=3.0 vddd=1.08,0.7999,V,extracted", "gain,tt vdd=3.6 vddd=1.32,0.8011,V,extracted",
             "gain,ss_hot vdd=3.0 vddd=1.08,0.8015,V,extracted", "own,tt,11.3,uA,schematic",
             "peak,tt,0.49,V,schematic"][::order]
    text = results.table(*folder(tmp_path, lines))
    gain = next(line for line in text.splitlines() if line.startswith("| gain "))
    assert gain == "| gain | 0.784 to 0.816 | V | extracted core | 0.7999 to 0.8011 | 0.8015 |  |  | met |"
    peak = next(line for line in text.splitlines() if line.startswith("| peak "))
    assert peak == "| peak | at most 0.44 | V | schematic | 0.49 | no value | no value | no value | pending |"
    own = next(line for line in text.splitlines() if line.startswith("| own "))
    assert own.endswith("| 11.3 |  |  |  | met |") and "at most 50" in own


def test_a_row_without_values_and_not_pending_says_its_run_failed(tmp_path):
    text = results.table(*folder(tmp_path, ["own,tt,11.3,uA,schematic"]))
    gain = next(line for line in text.splitlines() if line.startswith("| gain "))
    assert gain.endswith("| no value | no value | no value | no value | no value: its run failed |")
    # rows of the include first, then the configuration's own
    assert [line.split()[1] for line in text.splitlines()[2:]] == ["gain", "peak", "own"]


@pytest.mark.parametrize("line, message", [
    ("gain,tt,abc,V,extracted", "no number"),
    ("gain,,0.8,V,extracted", "unknown corner"),
    ("gain,xx_hot,0.8,V,extracted", "unknown corner"),
])
def test_a_garbled_value_fails(tmp_path, line, message):
    with pytest.raises(ValueError, match=message):
        results.table(*folder(tmp_path, [line]))


def test_a_file_without_its_columns_or_values_fails(tmp_path):
    paths = folder(tmp_path, [])
    with pytest.raises(ValueError, match="no value"):
        results.table(*paths)
    paths[0].write_text("row,value\ngain,0.8\n")
    with pytest.raises(ValueError, match="columns"):
        results.table(*paths)
    paths[0].unlink()
    with pytest.raises(FileNotFoundError):
        results.table(*paths)


def project(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text(".subckt core A B\nR1 A B 1k\n.ends core\n")
    (tmp_path / "cells" / "top.spice").write_text(
        ".include core.spice\n.subckt top A B C\nXC A B\n+ core\nXL B C leaf w=1u\n.ends top\n")
    (tmp_path / "cells" / "leaf.spice").write_text(".subckt leaf A B\nR1 A B 1k\n.ends leaf\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "whole.sp").write_text("title\nXT a b c top\n.end\n")
    (tmp_path / "benches" / "alone.sp").write_text("title\nXL a b leaf\n.end\n")
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "c.toml"
    config.write_text('''[[cell]]
name = "core"
layout = "build/core.gds"
[[bench]]
name = "whole"
deck = "benches/whole.sp"
[[bench]]
name = "alone"
deck = "benches/alone.sp"
[[bench]]
name = "linearity"
command = "python3 x.py"
cell = ["leaf", "core"]
[[bench]]
name = "search"
command = "python3 y.py"
cell = ["leaf"]
''')
    return config


def test_a_bench_names_the_drawn_blocks_it_holds(tmp_path):
    labels = results.simulated(project(tmp_path))
    assert labels == {"whole": "schematic, core drawn", "alone": "schematic",
                      "linearity": "model, core drawn", "search": "schematic"}


def test_a_missing_deck_fails(tmp_path):
    config = project(tmp_path)
    (tmp_path / "benches" / "whole.sp").unlink()
    with pytest.raises(FileNotFoundError):
        results.simulated(config)
