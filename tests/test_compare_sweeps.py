# Sweep comparison tests
import importlib.util
from pathlib import Path

import pytest

from fivmin.montecarlo import distributions as montecarlo

SCRIPT = Path(__file__).parents[1] / "scripts" / "compare_sweeps.py"
OLD_HEADER = ("cell,supply_v,corner,sample,seed,section,edge,window_ns,reruns,delay_ns,transition_ns,settle_ns,"
              "captured,final_v,outcome,detail,cpu_s")
NEW_HEADER = ("cell,supply_v,corner,sample,seed,section,edge,window_ns,reruns,judged_in,delay_ns,transition_ns,"
              "settle_ns,captured,final_v,outcome,detail,cpu_s")
STATISTICS_HEADER = "cell,supply_v,edge,samples,measured,mean_ns,sigma_ns,sigma_over_mean,settle_mean_ns"


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def compare():
    spec = importlib.util.spec_from_file_location("compare_sweeps", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sample_line(sample, edge, delay, transition=0.05, outcome="pass", new=True, supply="1.2"):
    judged = "short," if new else ""
    return (f"sg13g2_dfrbp_1,{supply},tt_1p20V_25C,{sample},1,mos_tt_mismatch,{edge},100,0,{judged}{delay},"
            f"{transition},0.3,1,1.2,{outcome},detail,2.5")


def write_samples(path, lines, new=True, footer=True):
    text = "\n".join([NEW_HEADER if new else OLD_HEADER] + lines) + "\n"
    if footer:
        text += f"# rows {len(lines)}\n"
    path.write_text(text)
    return path


def pair(tmp_path, old_lines, new_lines):
    old = write_samples(tmp_path / "old.csv", old_lines, new=False)
    new = write_samples(tmp_path / "new.csv", new_lines)
    return old, new


# --------------------------------------------------------------------------
# Samples


def test_old_and_new_columns_agree(compare, tmp_path):
    old, new = pair(tmp_path, [sample_line(0, "rise", 0.25, new=False), sample_line(0, "fall", 0.21, new=False)],
                    [sample_line(0, "rise", 0.25), sample_line(0, "fall", 0.21)])
    count, worst, misses = compare.compare_samples(old, new)
    say(f"{count} edges, worst {worst}, misses {misses}")
    assert count == 2 and not misses and worst == {"delay": 0.0, "transition": 0.0}


@pytest.mark.parametrize("order", ["old first", "new first"])
@pytest.mark.parametrize("factor, missed", [(1.00099, False), (1.00101, True)])
def test_delay_just_inside_and_past_the_bound(compare, tmp_path, order, factor, missed):
    small, large = 0.5, 0.5 * factor
    first, second = (small, large) if order == "old first" else (large, small)
    old, new = pair(tmp_path, [sample_line(3, "rise", first, new=False)], [sample_line(3, "rise", second)])
    _, worst, misses = compare.compare_samples(old, new)
    say(f"{order}, factor {factor}: worst {worst['delay']:.6f}, misses {misses}")
    assert bool(misses) is missed
    assert worst["delay"] == pytest.approx(abs(second / first - 1), rel=1e-9)


def test_transition_past_the_bound(compare, tmp_path):
    old, new = pair(tmp_path, [sample_line(1, "fall", 0.2, transition=0.04, new=False)],
                    [sample_line(1, "fall", 0.2, transition=0.0401)])
    _, _, misses = compare.compare_samples(old, new)
    say(f"misses: {misses}")
    assert len(misses) == 1 and "transition" in misses[0]


def test_other_outcome_is_a_miss(compare, tmp_path):
    old, new = pair(tmp_path, [sample_line(2, "fall", 70.0, outcome="late", new=False)],
                    [sample_line(2, "fall", 70.0, outcome="pass")])
    _, _, misses = compare.compare_samples(old, new)
    assert misses == ["sg13g2_dfrbp_1/1.2000/2/fall: outcome late then pass"]


@pytest.mark.parametrize("side", ["old", "new"])
def test_sample_on_one_side_only_is_a_miss(compare, tmp_path, side):
    old_lines, new_lines = [sample_line(0, "rise", 0.25, new=False)], [sample_line(0, "rise", 0.25)]
    if side == "old":
        old_lines.append(sample_line(1, "rise", 0.26, new=False))
    else:
        new_lines.append(sample_line(1, "rise", 0.26))
    count, _, misses = compare.compare_samples(*pair(tmp_path, old_lines, new_lines))
    say(f"{side}: {misses}")
    assert count == 1 and len(misses) == 1 and f"only in the {side} sweep" in misses[0]


def test_missing_delay_on_one_side_is_a_miss(compare, tmp_path):
    old, new = pair(tmp_path, [sample_line(0, "rise", 0.25, new=False)], [sample_line(0, "rise", "")])
    _, _, misses = compare.compare_samples(old, new)
    assert len(misses) == 1 and "delay" in misses[0]


# --------------------------------------------------------------------------
# Garbled input


def test_missing_file_fails(compare, tmp_path):
    with pytest.raises(compare.SweepError, match="no such file"):
        compare.compare_samples(tmp_path / "old.csv", tmp_path / "new.csv")


def test_cut_file_fails(compare, tmp_path):
    old = write_samples(tmp_path / "old.csv", [sample_line(0, "rise", 0.25, new=False)], new=False, footer=False)
    new = write_samples(tmp_path / "new.csv", [sample_line(0, "rise", 0.25)])
    with pytest.raises(compare.SweepError, match="cut short"):
        compare.compare_samples(old, new)


@pytest.mark.parametrize("garble, words", [
    (lambda line: line.replace("0.25", "0.2x5"), "not a number"),
    (lambda line: line.replace("0.25", "nan"), "not a finite number"),
    (lambda line: line.rsplit(",", 1)[0], "fields"),
    (lambda line: line.replace(",1.2,tt_", ",,tt_"), "supply missing"),
])
def test_garbled_row_fails(compare, tmp_path, garble, words):
    old = write_samples(tmp_path / "old.csv", [sample_line(0, "rise", 0.25, new=False)], new=False)
    new = write_samples(tmp_path / "new.csv", [garble(sample_line(0, "rise", 0.25))])
    with pytest.raises(compare.SweepError, match=words):
        compare.compare_samples(old, new)


def test_wrong_row_count_fails(compare, tmp_path):
    old, new = pair(tmp_path, [sample_line(0, "rise", 0.25, new=False)], [sample_line(0, "rise", 0.25)])
    new.write_text(new.read_text().replace("# rows 1", "# rows 2"))
    with pytest.raises(compare.SweepError, match="closing count"):
        compare.compare_samples(old, new)


def test_header_without_a_delay_fails(compare, tmp_path):
    old, new = pair(tmp_path, [sample_line(0, "rise", 0.25, new=False)], [sample_line(0, "rise", 0.25)])
    new.write_text(new.read_text().replace("delay_ns", "lag_ns"))
    with pytest.raises(compare.SweepError, match="delay"):
        compare.compare_samples(old, new)


# --------------------------------------------------------------------------
# Statistics and the command


def write_statistics(path, mean, spread):
    path.write_text(f"{STATISTICS_HEADER}\nsg13g2_dfrbp_1,0.5,rise,100,100,{mean},0.5,{spread},9.5\n")
    return path


@pytest.mark.parametrize("order", ["old first", "new first"])
def test_statistics_just_past_the_bound_each_way(compare, tmp_path, order):
    spreads = (0.0601, 0.0601 * 1.00101)
    first, second = spreads if order == "old first" else spreads[::-1]
    lines, misses = compare.compare_statistics(write_statistics(tmp_path / "old.csv", 8.919, first),
                                               write_statistics(tmp_path / "new.csv", 8.919, second))
    say("\n".join(lines + misses))
    assert len(misses) == 1 and "sigma_over_mean" in misses[0]
    _, misses = compare.compare_statistics(write_statistics(tmp_path / "old.csv", 8.919, 0.0601),
                                           write_statistics(tmp_path / "new.csv", 8.919 * 1.00099, 0.0601))
    assert not misses


def test_command_exit_codes(compare, tmp_path, capsys):
    for name in ("old", "new"):
        folder = tmp_path / name
        folder.mkdir()
        write_samples(folder / "samples.csv", [sample_line(0, "rise", 0.25, new=name == "new")], new=name == "new")
        write_statistics(folder / "statistics.csv", 8.919, 0.0601)
    assert compare.main([str(tmp_path / "old"), str(tmp_path / "new")]) == 0
    write_statistics(tmp_path / "new" / "statistics.csv", 8.95, 0.0601)
    assert compare.main([str(tmp_path / "old"), str(tmp_path / "new")]) == 1
    (tmp_path / "new" / "samples.csv").unlink()
    assert compare.main([str(tmp_path / "old"), str(tmp_path / "new")]) == 2
    say(capsys.readouterr().out)


def write_new_statistics(path, mean, spread, footer=True):
    """A statistics file as fivmin writes it now, with interval columns and a closing row count."""
    table = [{"cell": "sg13g2_dfrbp_1", "supply_v": 0.5, "edge": "rise", "samples": 100, "measured": 100,
              "mean": mean, "sigma": spread * mean, "sigma_over_mean": spread, "mean_low": 0.99 * mean,
              "mean_high": 1.01 * mean, "sigma_over_mean_low": 0.9 * spread, "sigma_over_mean_high": 1.1 * spread,
              "interval": "chi-square", "normality_p": 0.5, "settle_mean": None, "settle_sigma": None,
              "nominal": None, "pass": 100, "late": 0, "wrong": 0, "no edge": 0, "error": 0, "left_out": ""}]
    montecarlo.write_statistics(path, table, "ns")
    if not footer:
        path.write_text(path.read_text().rsplit("#", 1)[0])
    return path


def test_new_statistics_read_by_their_own_columns(compare, tmp_path):
    say("a statistics file with interval columns is compared on mean_ns, never on mean_low_ns")
    lines, misses = compare.compare_statistics(write_new_statistics(tmp_path / "old.csv", 8.919, 0.0601),
                                               write_new_statistics(tmp_path / "new.csv", 8.919, 0.0601))
    assert not misses and "mean 8.919 then 8.919" in lines[0]


def test_new_statistics_without_their_row_count_fail(compare, tmp_path):
    say("a statistics file with interval columns and no closing row count is cut short")
    old = write_new_statistics(tmp_path / "old.csv", 8.919, 0.0601)
    new = write_new_statistics(tmp_path / "new.csv", 8.919, 0.0601, footer=False)
    with pytest.raises(compare.SweepError, match="cut short"):
        compare.compare_statistics(old, new)
