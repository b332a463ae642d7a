from pathlib import Path

import pytest

from kurbiq.ngspice import Session, SimulationError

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
