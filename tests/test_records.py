# ==========================================================================
# test_records.py  Sens bench stimulus and the records' fit reader
# ==========================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from itarix import prbs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VA = (ROOT / "model" / "itarix.va").read_text()
PRINTED = (CASES / "model_printed_tt.txt").read_text()


def _load(name):
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def sens():
    return _load("sens")


@pytest.fixture(scope="module")
def records():
    return _load("records")


# --------------------------------------------------------------------------
# the sens bench's PRBS15 stimulus
# --------------------------------------------------------------------------
def test_the_analysed_bits_are_one_whole_prbs15_period(sens):
    bits = sens.pattern()
    assert len(bits) == sens.SETTLE + 32767 + sens.TAIL
    analysed = bits[sens.SETTLE:sens.SETTLE + sens.ANALYSED]
    assert int(analysed.sum()) == 16384
    assert np.array_equal(bits[sens.SETTLE + 32767:], bits[sens.SETTLE:sens.SETTLE + sens.TAIL])


def test_stimulus_starts_at_the_pattern_mean(sens):
    bits = prbs.prbs(7, 147)
    lines = sens.stimulus(bits, 20e-6).splitlines()
    t0, i0 = map(float, lines[0].split())
    assert t0 == 0.0
    assert i0 == pytest.approx(20e-6 * bits.mean(), rel=1e-6)
    times = [float(line.split()[0]) for line in lines]
    assert np.all(np.diff(times) > 0)
    assert max(float(line.split()[1]) for line in lines) == pytest.approx(20e-6)


def test_deck_drives_pd_from_the_stimulus_file(sens):
    class Fitter:
        @staticmethod
        def model_card(params):
            return ".model itarix_fit itarix\n"

        @staticmethod
        def environment(source):
            return source + "\n"

    text = sens.transient_deck("* header\n", Fitter, {}, "level.txt", 9.4e-6, "level.raw")
    assert 'file="level.txt"' in text
    assert "Gpd 0 pd pd_drive 0 1" in text
    assert "tran 2e-11 9.400000000e-06" in text
    assert "write level.raw v(outp) v(outn)" in text


# --------------------------------------------------------------------------
# the records' reading of the model run
# --------------------------------------------------------------------------
def test_fitted_model_is_read_from_the_printed_output(records):
    params, figures = records.fitted_model(PRINTED, VA)
    assert params["rf_35"] == pytest.approx(1340.54)
    assert params["gm_loop"] == pytest.approx(2.56074e-07)
    assert len(params) == len(records.model.parameters(VA))
    assert figures["noise_model_na"] == pytest.approx(401.086)
    assert figures["zt_model_dbohm"] == pytest.approx(79.106)


def test_a_printed_output_without_the_noise_fails(records):
    text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith("noise_model_na"))
    with pytest.raises(records.RecordError, match="noise_model_na"):
        records.fitted_model(text, VA)


def test_a_printed_output_without_a_parameter_fails(records):
    text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith("rf_35"))
    with pytest.raises(records.RecordError, match="rf_35"):
        records.fitted_model(text, VA)


@pytest.mark.parametrize("bad", ["rf_35 = 1328.47 ohm", "rf_35 = 13x8", "model: the fit did not converge"])
def test_a_garbled_line_fails(records, bad):
    with pytest.raises(records.RecordError):
        records.fitted_model(PRINTED + bad + "\n", VA)


def test_levels_csv_keeps_its_header_and_writes_failures_as_nan(records):
    class Found:
        opening = 0.0531

    text = records.levels_csv([(6e-6, Found, 50.05, ""), (1e-3, None, None, "ngspice failed")])
    assert text.splitlines() == ["ipp_uapp,duty_pct,eye_mv", "6,50.0500,53.1000", "1000,nan,nan"]


def test_frequencies_are_written_in_their_largest_unit(records):
    assert records.hertz(100.0) == "100 Hz"
    assert records.hertz(997.6e3) == "997.6 kHz"
    assert records.hertz(1e6) == "1 MHz"
    assert records.hertz(5e9) == "5 GHz"
