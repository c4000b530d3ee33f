import pytest

from epoch_trim import build
from epoch_trim.solve import SolveError
from epoch_trim.template import Template

CELL = "ep_holdbuf_1"
LEGAL_ROUNDS = 8                # rounds of cuts the legal stage of the cell takes at w=2.40
BUILD_ROUNDS = 10               # the access stage after it takes 10, so the whole cell needs 10


@pytest.fixture(scope="module")
def template():
    return Template.load()


@pytest.fixture
def capped(monkeypatch):
    """Hold routing to a count of rounds; gives back the logs that routing is handed."""
    route = build.route
    logs = []

    def hold(rounds):
        def held(frame, cell, limit, log, *args, **kwargs):
            logs.append(log)
            return route(frame, cell, limit, log, *args, rounds=rounds, **kwargs)

        monkeypatch.setattr(build, "route", held)
        return logs

    return hold


def stops(tmp_path, template, stage, rounds):
    with pytest.raises(SolveError) as caught:
        build.build_cell(CELL, tmp_path / "out", template)
    message = str(caught.value)
    assert not isinstance(caught.value, build.Unroutable), message
    assert message.startswith(f"{CELL}: ")
    assert f"stage {stage} still had a net in pieces after {rounds} rounds" in message
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("rounds", [1, LEGAL_ROUNDS - 1])
def test_legal_stage_out_of_rounds_stops_the_build(rounds, tmp_path, template, capped):
    logs = capped(rounds)
    stops(tmp_path, template, "legal", rounds)
    # nothing is solved after the stage whose rounds ran out
    last = logs[-1].records[-1]
    assert (last.stage, last.status, last.rounds) == ("legal", "ROUNDS", rounds)


def test_legal_stage_is_whole_at_its_rounds(tmp_path, template, capped):
    logs = capped(LEGAL_ROUNDS)
    stops(tmp_path, template, "access", LEGAL_ROUNDS)
    legal = [record for record in logs[-1].records if record.stage == "legal" and record.status == "OPTIMAL"]
    assert [record.rounds for record in legal] == [LEGAL_ROUNDS]


def test_build_one_round_short_stops(tmp_path, template, capped):
    capped(BUILD_ROUNDS - 1)
    stops(tmp_path, template, "access", BUILD_ROUNDS - 1)


def test_build_at_its_rounds(tmp_path, template, capped):
    logs = capped(BUILD_ROUNDS)
    build.build_cell(CELL, tmp_path / "out", template)
    assert (tmp_path / "out" / "gds" / f"{CELL}.gds").exists()
    assert max(record.rounds for record in logs[-1].records) == BUILD_ROUNDS
