import re
from pathlib import Path

import pytest

from kurbiq.ngspice import Session, SimulationError, nodeset_lines

CASES = Path(__file__).parent / "cases"


def session(tmp_path, name):
    return Session((CASES / name).read_text(), tmp_path)


def test_a_recovered_singular_matrix_is_no_failure(tmp_path):
    run = session(tmp_path, "singular_recovered.sp")
    try:
        text = run.command("op")
        assert "singular matrix" in text
        middle, = run.values("v(b)")
        assert middle == pytest.approx(0.5, abs=1e-3)
    finally:
        run.close()


def test_a_stopped_analysis_fails(tmp_path):
    run = session(tmp_path, "operating_point_stops.sp")
    try:
        with pytest.raises(SimulationError):
            run.command("op")
    finally:
        run.close()


def test_a_missing_vector_fails(tmp_path):
    run = session(tmp_path, "singular_recovered.sp")
    try:
        run.command("op")
        with pytest.raises(SimulationError):
            run.values("v(nowhere)")
        with pytest.raises(SimulationError):
            run.table("missing", "v(nowhere)")
    finally:
        run.close()


def test_a_started_session_sets_every_node_but_the_loose_ones(tmp_path):
    run = session(tmp_path, "divider_chain.sp")
    try:
        iterations = run.start(re.compile(r"^c$"))
        assert iterations >= 1
        nodesets = (tmp_path / "start_nodeset.sp").read_text()
        assert re.search(r"^\.nodeset v\(b\)=0\.4\d+$", nodesets, re.M)
        assert "v(c)" not in nodesets and "#" not in nodesets
        run.command("op")
        middle, = run.values("v(b)")
        assert middle == pytest.approx(0.5, abs=1e-3)
    finally:
        run.close()


def test_nodesets_leave_out_internal_nodes_and_branches():
    lines = nodeset_lines(["a", "x1.m#GP", "v1#branch", "b"], ["0.25", "0.3", "-1e-3", "1.5"])
    assert lines == [".nodeset v(a)=0.25", ".nodeset v(b)=1.5"]


@pytest.mark.parametrize("names, numbers", [(["a", "b"], ["0.1"]), (["a"], ["nan"]), ([], []),
                                             (["v1#branch"], ["1"]), (["a"], ["volts"])])
def test_nodesets_refuse_a_garbled_point(names, numbers):
    with pytest.raises((SimulationError, ValueError)):
        nodeset_lines(names, numbers)


def pseudo_transient_on(run, calls):
    """Makes the session's next analyses report ngspice's pseudo-transient fallback, as many times as asked."""
    send = run.send

    def faked(*lines):
        text = send(*lines)
        if calls and any(line.strip() == "op" for line in lines):
            calls.pop()
            text += "Note: Transient op started\nNote: Transient op finished successfully\n"
        return text

    run.send = faked


def test_a_pseudo_transient_is_solved_again_from_zero(tmp_path):
    run = session(tmp_path, "divider_chain.sp")
    try:
        run.start()
        run.command("alter vsource dc=0.8")
        pseudo_transient_on(run, [1])
        run.command("op")
        middle, = run.values("v(b)")
        assert middle == pytest.approx(0.4, abs=2e-3)
        log = (tmp_path / "search.log").read_text()
        assert log.count("source search.sp") == 2 and log.count("source search_started.sp") == 2

        # back on the started circuit, with the source still at 0.8 V
        run.command("op")
        middle, = run.values("v(b)")
        assert middle == pytest.approx(0.4, abs=2e-3)
    finally:
        run.close()


def test_a_pseudo_transient_from_zero_too_fails(tmp_path):
    run = session(tmp_path, "divider_chain.sp")
    try:
        run.start()
        pseudo_transient_on(run, [1, 1])
        with pytest.raises(SimulationError, match="pseudo-transient"):
            run.command("op")
    finally:
        run.close()


def test_iterations_leave_out_the_transient_time_points(tmp_path):
    run = session(tmp_path, "divider_chain.sp")
    try:
        run.command("op")
        alone = run.iterations()
        run.command("tran 1n 200n")
        total = int(re.search(r"Total iterations = (\d+)", run.command("rusage totiter"))[1])
        assert run.iterations() == 2 * alone
        assert total > 2 * alone + 100
    finally:
        run.close()
