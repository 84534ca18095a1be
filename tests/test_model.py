# ----------------------------------------------------------------------
# test_model.py    channel model: ideal codes, parameter file checks
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import codes, model, spectrum
from measure.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.params"


def ideal_with(tmp_path, **changes):
    values = model.read_params(IDEAL)
    for name, value in changes.items():
        if value is None:
            values.pop(name)
        else:
            values[name] = value
    return model.write_params(tmp_path / "changed.params", values)


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------

def test_held_inputs_convert_to_their_ideal_codes(tmp_path):
    inputs = [vin for _, vin in codes.held_inputs()]
    found = model.held_codes(IDEAL, inputs, tmp_path)
    assert found == [codes.ideal_code(vin) for vin in inputs]
    assert found == [507, 516, 539, 548, 283, 292, 923, 932, 509, 514, 508, 515]


def test_ends_of_the_range(tmp_path):
    lsb = codes.LSB
    inputs = [-0.95, -511.6 * lsb, 510.4 * lsb, 0.95, 0.2 * lsb, -0.2 * lsb]
    found = model.held_codes(IDEAL, inputs, tmp_path)
    assert found == [0, 0, 1022, 1023, 512, 511]


def test_sar_offset_moves_codes_down(tmp_path):
    # 3 LSB of comparator offset at the top plates, no parasitic: every
    # decision needs 3 LSB more input, so codes drop by about 3
    params = ideal_with(tmp_path, sar_offset_mv=3 * 1e3 * codes.LSB)
    inputs = [100.5 * codes.LSB, -200.5 * codes.LSB]
    found = model.held_codes(params, inputs, tmp_path)
    assert found == [609, 308]


def test_top_plate_parasitic_keeps_the_code(tmp_path):
    params = ideal_with(tmp_path, top_p_ground_ff=60.0, top_n_ground_ff=45.0, top_cross_ff=70.0)
    inputs = [vin for _, vin in codes.held_inputs()]
    found = model.held_codes(params, inputs, tmp_path)
    assert found == [codes.ideal_code(vin) for vin in inputs]


def test_light_r_capacitor_raises_the_code(tmp_path):
    # R at 16 units a side: 10.5 LSB above the sign threshold R is taken
    # and counts 64 while it moves the DAC by 16.5 LSB, so the code comes
    # out 16 above its ideal 522
    params = ideal_with(tmp_path, cap_p_r_ff=35.2, cap_n_r_ff=35.2)
    found = model.held_codes(params, [10.5 * codes.LSB], tmp_path)
    assert found == [538]


# ----------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def held_image(tmp_path_factory):
    return model.build(model.HELD_BENCH, tmp_path_factory.mktemp("held"))


def run_with(held_image, tmp_path, *plusargs):
    listing = tmp_path / "inputs.txt"
    listing.write_text("0.01\n")
    return model.run(held_image, f"+inputs={listing}", *plusargs)


def test_without_a_parameter_file(held_image, tmp_path):
    with pytest.raises(ModelError, match="model_params"):
        run_with(held_image, tmp_path)


def test_missing_parameter_file(held_image, tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        run_with(held_image, tmp_path, f"+model_params={tmp_path / 'none.params'}")


@pytest.mark.parametrize("line, message", [
    ("bogus_ps = 3", "unknown parameter"),
    ("seed 3", "not 'name = value'"),
    ("jitter_ps = 1ps", "not 'name = value'"),
    ("= 4", "not 'name = value'"),
    ("seed = 2", "again"),
])
def test_bad_line_is_fatal(held_image, tmp_path, line, message):
    params = tmp_path / "bad.params"
    params.write_text(IDEAL.read_text() + line + "\n")
    with pytest.raises(ModelError, match=message):
        run_with(held_image, tmp_path, f"+model_params={params}")


def test_missing_parameter_is_fatal(held_image, tmp_path):
    params = ideal_with(tmp_path, jitter_ps=None)
    with pytest.raises(ModelError, match="does not give jitter_ps"):
        run_with(held_image, tmp_path, f"+model_params={params}")


def test_parameter_file_round_trip(tmp_path):
    values = model.read_params(IDEAL)
    assert values["vrefp_v"] == 0.9 and values["tap_17_v"] == pytest.approx(17 * 0.028125)
    copy = model.write_params(tmp_path / "copy.params", values, comments=["copy"])
    assert model.read_params(copy) == pytest.approx(values)
    (tmp_path / "garbled.params").write_text("seed = one\n")
    with pytest.raises(ModelError):
        model.read_params(tmp_path / "garbled.params")


def test_codes_listing_must_be_whole():
    assert model.parse_codes("code 1 7\ncode 0 1023\n", 2) == [1023, 7]
    with pytest.raises(ModelError):
        model.parse_codes("code 0 5\n", 2)
    with pytest.raises(ModelError):
        model.parse_codes("code 0 5\ncode 0 6\n", 1)
    with pytest.raises(ModelError):
        model.parse_codes("code 0 1024\n", 1)


# ----------------------------------------------------------------------
# Coherent tone
# ----------------------------------------------------------------------

def tone_sndr(params, folder):
    found = model.tone_codes(params, 1024, 501, 0.9 * 10 ** (-1 / 20), 100, folder)
    return spectrum.analyse_codes(found, 501).sndr_db


def test_ideal_tone_is_ten_bits(tmp_path):
    # 6.02 x 10 + 1.76 - 1 dB
    assert tone_sndr(IDEAL, tmp_path) == pytest.approx(60.96, abs=0.5)


def test_sampled_noise_of_one_lsb(tmp_path):
    # 1 LSB rms at the input on top of 1/12 LSB2 of quantisation is
    # 11.1 dB less
    params = ideal_with(tmp_path, ktc_noise_uv=1e6 * codes.LSB)
    assert 60.96 - tone_sndr(params, tmp_path) == pytest.approx(11.1, abs=0.7)


def test_comparator_noise_of_one_lsb(tmp_path):
    # The same noise at the comparator cost 9.8 dB in a 4096-point run,
    # because each decision draws its own. Half or twice the noise moves
    # the loss by 4 dB or more.
    params = ideal_with(tmp_path, sar_noise_uv=1e6 * codes.LSB)
    assert 60.96 - tone_sndr(params, tmp_path) == pytest.approx(9.8, abs=1.5)
