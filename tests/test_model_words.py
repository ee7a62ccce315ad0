import pytest

import model_words
from model_words import MeasurementError


def write(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    return str(path)


def test_reads_words_in_order(tmp_path):
    path = write(tmp_path, "# word dout result_a\n0 109012 54506\n1 -65408 -32704\n")
    words = model_words.read_words(path, expected=2)
    assert [word.value for word in words] == [109012, -65408]
    assert words[1].result_a == -32704


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_words.read_words(str(tmp_path / "absent.txt"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_words.read_words(write(tmp_path, "0 10x9012 54506\n"))


def test_gap_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_words.read_words(write(tmp_path, "0 1 1\n2 1 1\n"))


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_words.read_words(write(tmp_path, "0 1 1\n"), expected=2)


def test_word_outside_twenty_bits_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_words.read_words(write(tmp_path, "0 524288 1\n"))


def test_inputs_known_answer():
    # 0.25 V at M = 512 is W = 109,013 and a half result of half that
    assert model_words.word_input(109013, 512, 0.6) == pytest.approx(0.25, abs=2e-6)
    assert model_words.half_input(54506, 512, 0.6) == pytest.approx(0.25, abs=5e-6)
    assert model_words.word_input(-109013, 512, 0.6) == pytest.approx(-0.25, abs=2e-6)
