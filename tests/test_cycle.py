import argparse
import re
from pathlib import Path

import pytest

from riosize import cycle, size
from riosize.errors import InputError, NeedError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"


# A PROJECT WITH ITS OWN SPEC, LIMITS AND CONFIGURATION
@pytest.fixture
def project(tmp_path, monkeypatch):
    for rel in ("spec/buffer_2stage.toml", "signoff/buffer_2stage.limits.toml", "signoff/buffer_2stage.toml"):
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / rel).write_text((ROOT / rel).read_text())
    (tmp_path / "design").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


def fingers(n: int) -> str:
    """The committed design with M7 at N fingers, a design of its own hash."""
    return re.sub(r"(\[M7\](?:\n.*?)*?\nfingers = )\d+", rf"\g<1>{n}", DESIGN.read_text(), count=1)


def driven(monkeypatch, designs):
    """riosize size writes DESIGNS in turn (an exception is raised), and the sigma measurement
    writes a mismatch file naming the design it was measured on."""
    calls = {"size": 0, "sigma": 0}

    def fake_size(args):
        item = designs[calls["size"]]
        calls["size"] += 1
        if isinstance(item, Exception):
            raise item
        Path("design/buffer_2stage.sized.toml").write_text(item)
        return 0

    def fake_sigma(config, design, mismatch, limits, build):
        calls["sigma"] += 1
        Path(mismatch).write_text(f'devices_sha256 = "{cycle._hash(Path(design))}"\n# round {calls["sigma"]}\n')

    monkeypatch.setattr(size, "main", fake_size)
    monkeypatch.setattr(cycle, "measure_sigma", fake_sigma)
    return calls


def run(rounds=4):
    return cycle.main(argparse.Namespace(spec="spec/buffer_2stage.toml", vdd=1.5, rounds=rounds))


# STOPPING
def test_stops_when_the_design_repeats(project, monkeypatch, capsys):
    calls = driven(monkeypatch, [fingers(100), fingers(90), fingers(90), fingers(80)])
    assert run() == 0
    assert calls == {"size": 3, "sigma": 2}
    assert "round 3 repeats round 2's design" in capsys.readouterr().out
    assert "fingers = 90" in (project / "design/buffer_2stage.sized.toml").read_text()


def test_a_repeat_of_an_older_round_measures_the_kept_design_again(project, monkeypatch):
    # A, B, A: the mismatch file holds B's sigmas when A comes back, so A's are measured again
    calls = driven(monkeypatch, [fingers(100), fingers(90), fingers(100)])
    assert run() == 0
    assert calls == {"size": 3, "sigma": 3}
    mismatch = (project / "design/buffer_2stage.mismatch.toml").read_text()
    assert cycle._hash(project / "design/buffer_2stage.sized.toml") in mismatch


def test_stops_after_the_rounds_given(project, monkeypatch, capsys):
    calls = driven(monkeypatch, [fingers(n) for n in (100, 90, 80, 70, 60)])
    assert run(rounds=4) == 0
    assert calls == {"size": 4, "sigma": 4}
    assert "4 rounds without a repeat" in capsys.readouterr().out


# A REFUSAL
def test_a_refusal_after_a_design_that_met_every_need_puts_it_back(project, monkeypatch, capsys):
    driven(monkeypatch, [fingers(100), NeedError("phase margin at ss_cold")])
    assert run() == 0
    assert "fingers = 100" in (project / "design/buffer_2stage.sized.toml").read_text()
    assert "round 1's design, which met every need, is kept" in capsys.readouterr().out


def test_a_refusal_in_the_first_round_is_the_refusal(project, monkeypatch):
    driven(monkeypatch, [NeedError("IDD at sf")])
    with pytest.raises(NeedError, match="IDD at sf"):
        run()


# BAD INPUT
@pytest.mark.parametrize("gone", ["signoff/buffer_2stage.limits.toml", "signoff/buffer_2stage.toml"])
def test_a_spec_without_its_limits_or_configuration_is_refused(project, monkeypatch, gone):
    driven(monkeypatch, [fingers(100)])
    (project / gone).unlink()
    with pytest.raises(InputError, match=gone):
        run()


@pytest.mark.parametrize("rounds", [0, 11])
def test_rounds_out_of_range(project, monkeypatch, rounds):
    driven(monkeypatch, [fingers(100)])
    with pytest.raises(InputError, match="--rounds"):
        run(rounds)


@pytest.mark.parametrize("text,key", [("[library]\n", "library.schematic"),
                                      ('[library]\nschematic = "x"\n', "bench")])
def test_a_configuration_without_the_schematic_or_the_loop_deck_is_refused(tmp_path, text, key):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(InputError, match=f"key {key}"):
        cycle._read_by(path)
