import pytest

from dband.io import MeasurementError, report


@pytest.mark.parametrize("value, printed", [
    (0.9999996, "0.9999996"),
    (11.99999996, "11.99999996"),
    (-7.9999999, "-7.9999999"),
    (2.5e-09, "2.5e-09"),
])
def test_figures_keep_every_digit(capsys, value, printed):
    assert report(lambda arguments: {"figure": value}) == 0
    output = capsys.readouterr().out
    assert output == f"figure = {printed}\n"
    assert float(output.split(" = ")[1]) == value


def test_error_prints_no_figure(capsys):
    def fails(arguments):
        raise MeasurementError("no data")

    assert report(fails) == 1
    output = capsys.readouterr()
    assert output.out == "" and output.err == "error: no data\n"
