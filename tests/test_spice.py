import pytest

from buoytrip.kits import get_kit
from buoytrip.characterize.spice import ModelSetup, Runner, SpiceError, deck_key, measurements, model_setup, simulator_faults


def test_measurement_lines_are_read():
    output = "p0_d1               =  8.672481e-11 targ=  2.700581e-10 trig=  1.833333e-10\np0_v0 = -4.6e-09\nnoise line\n"
    assert measurements(output) == {"p0_d1": pytest.approx(8.672481e-11), "p0_v0": pytest.approx(-4.6e-9)}


@pytest.mark.parametrize("line", ["p0_d1 = 2.5e-09x", "p0_d1 = 2.5e-09,", "p0_d1 = 1.8.0", "p0_d1 = nan"])
def test_garbled_value_is_not_read_in_part(line):
    assert measurements(line + "\n") == {}


def test_failed_measurement_is_a_fault_outside_a_session():
    # only an arc session may excuse it, for a point it reports unmeasured
    output = "Error: measure  p2_d1  trig(TARG) : out of interval\n meas tran p2_d1 trig v(a) val=0.9 rise=1 failed!\n"
    assert simulator_faults(output) == ["Error: measure  p2_d1  trig(TARG) : out of interval"]


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut a b sky130_fd_sc_hd__nokit", "doAnalyses: TRAN:  Timestep too small", "ERROR: fatal error in ngspice, exit(1)"])
def test_simulator_faults_are_found(line):
    assert simulator_faults(f"ok\n{line}\n") == [line.strip()]


def test_cache_key_follows_included_files(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text("* one\n")
    setup = ModelSetup((), ("set ngbehavior=hsa",), (model,))
    first = deck_key("deck", setup)
    assert deck_key("deck", setup) == first
    assert deck_key("deck2", setup) != first
    model.write_text("* two\n")
    assert deck_key("deck", setup) != first


def test_missing_model_file_fails():
    with pytest.raises(FileNotFoundError):
        deck_key("deck", ModelSetup((), (), ("/nonexistent/model.spice",)))


def test_ngspice_error_fails_and_is_not_cached(tmp_path):
    setup = model_setup(get_kit("sg13g2_stdcell"), "typ_1p20V_25C")
    runner = Runner(tmp_path / "run", setup, tmp_path / "cache")
    deck = "bad deck\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        runner.run(deck, "bad")
    assert not list((tmp_path / "cache").glob("*.out"))


def test_unknown_corner_has_no_models():
    with pytest.raises(SpiceError):
        model_setup(get_kit("sky130_fd_sc_hd"), "nocorner")
