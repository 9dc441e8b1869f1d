import threading
import time

import pytest

import waves as waves_module
from test_post import MARGINS, VH_KICK, VL_KICK, write_comparators
from waves import pair, write
from wetmark import pair_bench
from wetmark.pair_bench import BenchError, deck_text, digest, kept_run

HEADER = """* tt sample 3
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=3 method=gear reltol=1e-3 trtol=0.2
.temp 125
.param vdd=1.08
"""
NETLIST = "* cells\n.subckt leaf A B\nXM1 A B B B sg13_lv_nmos w=1u l=0.13u\n.ends leaf\n"
INIT = "set num_threads=1\nosdi /kit/osdi/psp103.osdi\n"


def project(tmp_path, fixture="VDD vdd 0 {vdd}\n"):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True, exist_ok=True)
    (root / "benches" / "fixture.inc").write_text(fixture)
    deck = root / "benches" / "deck.sp"
    deck.write_text("Title line\n.include $ROOT/benches/fixture.inc\nxleaf vdd 0 leaf\n.end\n")
    return root, deck


def test_deck_writes_out_project_includes(tmp_path):
    root, deck = project(tmp_path)
    text = deck_text(deck, HEADER, NETLIST, root)
    assert text.startswith("Title line\n* tt sample 3\n")
    assert "VDD vdd 0 {vdd}" in text and "$ROOT" not in text
    assert text.index(".subckt leaf") < text.index("xleaf vdd 0 leaf")


def test_missing_include_fails(tmp_path):
    root, deck = project(tmp_path)
    (root / "benches" / "fixture.inc").unlink()
    with pytest.raises(BenchError, match="not found"):
        deck_text(deck, HEADER, NETLIST, root)


def test_digest_ignores_comments_and_spacing():
    base = deck_text_of(HEADER, NETLIST)
    assert digest(base, INIT) == digest(base.replace("* tt sample 3", "* tt temp=125 vdd=1.08 sample 3"), INIT)
    assert digest(base, INIT) == digest(base.replace("XM1 A B", "XM1  A   B"), INIT)


@pytest.mark.parametrize("old, new", [
    ("seed=3", "seed=4"), (".temp 125", ".temp 27"), ("vdd=1.08", "vdd=1.2"), ("mos_tt_mismatch", "mos_ss_mismatch"),
    ("w=1u", "w=2u")])
def test_digest_follows_every_setting(old, new):
    base = deck_text_of(HEADER, NETLIST)
    assert digest(base, INIT) != digest(base.replace(old, new), INIT)


def test_digest_follows_included_files_and_start_up(tmp_path):
    root, deck = project(tmp_path)
    first = deck_text(deck, HEADER, NETLIST, root)
    (root / "benches" / "fixture.inc").write_text("VDD vdd 0 {0.9*vdd}\n")
    assert digest(first, INIT) != digest(deck_text(deck, HEADER, NETLIST, root), INIT)
    assert digest(first, INIT) != digest(first, INIT + "osdi /kit/osdi/r3_cmc.osdi\n")


def deck_text_of(header, netlist):
    return f"Title\n{header}{netlist}.end\n"


class CountingRun:
    """Stands in for ngspice: writes a waveform file and counts its runs."""

    def __init__(self, fail=False, pause=0.0):
        self.runs, self.fail, self.pause = 0, fail, pause

    def __call__(self, folder, text, init):
        self.runs += 1
        folder.mkdir(parents=True, exist_ok=True)
        time.sleep(self.pause)
        if self.fail:
            raise BenchError("ngspice failed")
        (folder / "waves.txt").write_text(text)


def test_same_deck_simulates_once(tmp_path):
    run = CountingRun()
    first, simulated_first = kept_run("deck A", INIT, tmp_path, run)
    second, simulated_second = kept_run("deck A", INIT, tmp_path, run)
    assert (first, simulated_first, simulated_second, run.runs) == (second, True, False, 1)
    other, simulated_other = kept_run("deck B", INIT, tmp_path, run)
    assert other != first and simulated_other and run.runs == 2


def test_runs_side_by_side_simulate_once(tmp_path):
    run = CountingRun(pause=0.3)
    threads = [threading.Thread(target=kept_run, args=("deck A", INIT, tmp_path, run)) for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert run.runs == 1


def test_failed_or_unfinished_run_is_not_kept(tmp_path):
    with pytest.raises(BenchError):
        kept_run("deck A", INIT, tmp_path, CountingRun(fail=True))
    run = CountingRun()
    folder, simulated = kept_run("deck A", INIT, tmp_path, run)
    assert simulated and run.runs == 1
    (folder / pair_bench.DONE).unlink()
    _, simulated = kept_run("deck A", INIT, tmp_path, run)
    assert simulated and run.runs == 2


def write_pair_run(folder, lead, suffix=""):
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / f"waves{suffix}.txt", pair(lead=lead))
    write_comparators(folder, MARGINS, suffix, cycles=20)
    write(folder / f"thresholds{suffix}.txt", waves_module.thresholds(VH_KICK, VL_KICK))


def fake_ngspice(leads):
    """Writes the waves that each deck would: the flips deck's row files, or the bits deck's at its temperature."""
    def run(folder, text, init):
        suffix = "_row" if "waves_row.txt" in text else ""
        temperature = 27 if "\n.temp 27\n" in text else 125
        write_pair_run(folder, leads[temperature], suffix)
    return run


@pytest.mark.parametrize("leads, flipped", [({27: 300e-12, 125: -100e-12}, 1), ({27: -100e-12, 125: 300e-12}, 1),
                                            ({27: 300e-12, 125: 150e-12}, 0)])
def test_flips_takes_its_reference_at_27_c(tmp_path, leads, flipped):
    work, store = tmp_path / "work", tmp_path / "store"
    work.mkdir()
    header = HEADER
    figures = pair_bench.flips(work, header, NETLIST, (125.0, 1.08), INIT, store, fake_ngspice(leads))
    assert figures["flipped"] == flipped
    assert figures["lead_ref_ps"] == pytest.approx(leads[27] * 1e12, abs=2)
    assert figures["lead_row_ps"] == pytest.approx(leads[125] * 1e12, abs=2)


def test_bits_at_typical_shares_the_flips_reference(tmp_path):
    store = tmp_path / "store"
    run = fake_ngspice({27: -250e-12, 125: 80e-12})
    counted = CountingRun()

    def counting(folder, text, init):
        counted(folder, text, init)
        run(folder, text, init)
    for name in ("row", "typical"):
        (tmp_path / name).mkdir()
    pair_bench.flips(tmp_path / "row", HEADER, NETLIST, (125.0, 1.08), INIT, store, counting)
    typical = HEADER.replace(".temp 125", ".temp 27").replace("vdd=1.08", "vdd=1.2")
    figures = pair_bench.bits(tmp_path / "typical", typical, NETLIST, (27.0, 1.2), INIT, store, counting)
    assert counted.runs == 2
    assert figures["bit"] == 0 and figures["lead_ps"] == pytest.approx(-250, abs=2)


def test_incomplete_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pair_bench.main(["pair_bench", "bits"]) == 2
    assert pair_bench.main(["pair_bench", "nokit"]) == 2
