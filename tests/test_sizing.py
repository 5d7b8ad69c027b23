# -----------------------------------------------------------------------------
# test_sizing.py  size choices from small hand-made tables
# -----------------------------------------------------------------------------
import csv
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sizing"))
import choose  # noqa: E402

READ = ["access_l_um", "cell_ua", "ref_ua", "ratio"]
WRITE = ["access_l_um", "pullup_l_um", "access_ua", "pullup_ua", "trip_v", "mixed_high_v"]
PRECHARGE = ["width_um", "restore_ns"]
DRIVER = ["width_um", "fall_ns", "rise_ns"]


def write_table(folder, name, fields, rows):
    with open(os.path.join(folder, name + ".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        writer.writerows(rows)


def read_rows(cell_by_length):
    return [[length, cell, cell / 2, 0.5] for length, cell in cell_by_length]


def make_tables(folder, slow_first=True):
    # slow is the weak corner and fast the strong one; only l=1.0 holds 15..40 uA at both
    for corner in choose.CORNERS:
        if corner in ("slow", "sf"):
            cells = [(0.5, 30.0), (1.0, 20.0), (2.0, 12.0)]
        elif corner in ("fast", "fs"):
            cells = [(0.5, 55.0), (1.0, 38.0), (2.0, 25.0)]
        else:
            cells = [(0.5, 45.0), (1.0, 30.0), (2.0, 18.0)]
        write_table(folder, f"read_{corner}", READ, read_rows(cells))

        rows = []
        for pullup, current in [(0.2, 12.0), (0.5, 7.0), (1.0, 4.0)]:
            # sf is the stronger pull-up, so it sets the choice
            if corner == "sf":
                current *= 1.2
            for access in (1.0, 2.0):
                rows.append([access, pullup, 20.0, current, 0.45, 1.0])
        write_table(folder, f"write_{corner}", WRITE, rows)

        restore = [(0.3, 1.6), (0.4, 1.1), (0.6, 0.8)]
        if corner == "fast":
            restore = [(0.3, 1.0), (0.4, 1.3), (0.6, 0.7)]
        write_table(folder, f"precharge_{corner}", PRECHARGE, restore)

        write_table(folder, f"driver_{corner}", DRIVER,
                    [[0.4, 0.6, 1.2], [0.8, 0.35, 0.9], [1.2, 0.2, 0.5]])


def test_known_choice(tmp_path):
    make_tables(tmp_path)
    lines = choose.choose(str(tmp_path))
    assert lines[0].startswith("bitcell access w=0.30u l=1.00u")
    assert "20.0 uA at slow" in lines[0] and "38.0 uA at fast" in lines[0]
    # 0.5u passes at slow (0.35) but not at sf (0.42)
    assert "pull-up w=0.15u l=1.00u" in lines[2]
    # 0.4u passes at slow and fails only at fast
    assert lines[4].startswith("precharge w=0.60u")
    assert "nmos stack w=0.80u" in lines[5]
    assert "pmos stack w=0.80u" in lines[6]


def test_worst_corner_in_either_order(tmp_path):
    make_tables(tmp_path)
    # move the weak corner from sf to slow: the choice must not change
    for corner, factor in (("sf", 1 / 1.2), ("slow", 1.2)):
        path = tmp_path / f"write_{corner}.csv"
        rows = list(csv.reader(open(path)))
        for row in rows[1:]:
            row[3] = f"{float(row[3]) * factor:g}"
        write_table(tmp_path, f"write_{corner}", WRITE, rows[1:])
    assert "pull-up w=0.15u l=1.00u" in choose.choose(str(tmp_path))[2]

    # precharge: slow now fails 0.4u instead of fast
    write_table(tmp_path, "precharge_fast", PRECHARGE, [(0.3, 1.6), (0.4, 1.1), (0.6, 0.8)])
    write_table(tmp_path, "precharge_slow", PRECHARGE, [(0.3, 1.0), (0.4, 1.3), (0.6, 0.7)])
    assert choose.choose(str(tmp_path))[4].startswith("precharge w=0.60u")


def test_ratio_out_of_band_rejects_length(tmp_path):
    make_tables(tmp_path)
    for corner in ("slow", "sf"):
        write_table(tmp_path, f"read_{corner}", READ, read_rows([(0.5, 30.0), (1.0, 20.0), (2.0, 16.0)]))
    # l=1.0 at fast is 0.56, outside 0.5 +- 0.05
    rows = [[0.5, 55.0, 30.8, 0.56], [1.0, 38.0, 21.3, 0.56], [2.0, 25.0, 13.0, 0.52]]
    write_table(tmp_path, "read_fast", READ, rows)
    assert choose.choose(str(tmp_path))[0].startswith("bitcell access w=0.30u l=2.00u")


def test_missing_table_fails(tmp_path):
    make_tables(tmp_path)
    os.remove(tmp_path / "driver_sf.csv")
    with pytest.raises(choose.TableError, match="missing table"):
        choose.choose(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    make_tables(tmp_path)
    (tmp_path / "read_typ.csv").write_text("access_l_um,cell_ua,ref_ua,ratio\n1.0,thirty,15,0.5\n")
    with pytest.raises(choose.TableError, match="not a number"):
        choose.choose(str(tmp_path))


def test_wrong_columns_fail(tmp_path):
    make_tables(tmp_path)
    write_table(tmp_path, "precharge_typ", ["width_um", "time_ns"], [[0.4, 1.0]])
    with pytest.raises(choose.TableError, match="expected columns"):
        choose.choose(str(tmp_path))


def test_command_exits_with_message(tmp_path):
    sys.argv = ["choose.py", "--tables", str(tmp_path)]
    with pytest.raises(SystemExit) as stop:
        choose.main()
    assert "missing table" in str(stop.value.code)


def test_mixed_pair_margin_rejects_weak_pullup(tmp_path):
    make_tables(tmp_path)
    rows = [[access, pullup, 20.0, current, 0.45, 0.60]
            for access in (1.0, 2.0) for pullup, current in [(0.2, 12.0), (0.5, 7.0), (1.0, 4.0)]]
    write_table(tmp_path, "write_fs", WRITE, rows)
    with pytest.raises(choose.TableError, match="no pull-up length"):
        choose.choose(str(tmp_path))
