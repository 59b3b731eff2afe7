import hashlib
import statistics
from types import SimpleNamespace

import numpy
import pytest

from habitgrid import datasheet_plots
from habitgrid.datasheet_plots import PlotError


def sample_logs(folder, bench, prefix, offsets):
    for number, offset in offsets.items():
        run_folder = folder / "spec" / bench / f"{prefix}_sample_{number}"
        run_folder.mkdir(parents=True)
        (run_folder / "run.log").write_text(f"offset_mv = {offset}\n")


def row(samples=3):
    return SimpleNamespace(name="block_offset_sigma", samples=samples)


def test_offset_takes_last_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = 0.5\nstep\noffset_mv = -1.25\n")
    assert datasheet_plots.offset_of(log) == -1.25


def test_log_without_offset_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: search did not converge\n")
    with pytest.raises(PlotError, match="prints no offset_mv"):
        datasheet_plots.offset_of(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PlotError, match="cannot read .*absent.log"):
        datasheet_plots.offset_of(tmp_path / "absent.log")


def test_samples_grouped_by_common_mode(tmp_path):
    sample_logs(tmp_path, "offset", "tt_vcm_sampler_1.1", {2: 0.4, 1: -0.3})
    sample_logs(tmp_path, "offset", "tt_vcm_sampler_1.6", {1: 0.9})
    def common_mode(prefix):
        return float(prefix.rsplit("_", 1)[1])
    found = datasheet_plots.samples(tmp_path, "offset", common_mode)
    assert found == {1.1: {1: -0.3, 2: 0.4}, 1.6: {1: 0.9}}


def test_sigma_agrees_with_values():
    offsets = [1.0, -2.0, 0.5]
    sigma = statistics.stdev(offsets)
    assert datasheet_plots.agree(offsets, row(), sigma, "case") == pytest.approx(1.6072751, rel=1e-6)


@pytest.mark.parametrize("scale", [1 + 1e-6, 1 - 1e-6])
def test_sigma_just_off_values_fails(scale):
    offsets = [1.0, -2.0, 0.5]
    with pytest.raises(PlotError, match="the sample logs give a sigma"):
        datasheet_plots.agree(offsets, row(), statistics.stdev(offsets) * scale, "case")


@pytest.mark.parametrize("count", [2, 4])
def test_sample_count_other_than_row_fails(count):
    offsets = [1.0, -2.0, 0.5, 0.25][:count]
    with pytest.raises(PlotError, match=f"{count} sample logs, where row block_offset_sigma asks for 3"):
        datasheet_plots.agree(offsets, row(), statistics.stdev(offsets), "case")


def waves(bits, vdd=1.8, flipped_at=None):
    """DOUT taking each bit 5 ns after the rising edge that ends it, unknown at mid-supply before the first,
    and turned over from flipped_at of a bit after that edge where it is given."""
    tbit = datasheet_plots.TBIT
    time = numpy.linspace(0, (len(bits) + 1) * tbit, 2001)
    dout = numpy.full_like(time, vdd / 2)
    for index, bit in enumerate(bits):
        high = bit == "1"
        dout[time >= (index + 1) * tbit + 5e-9] = vdd if high else 0.0
        if flipped_at is not None:
            dout[time >= (index + 1 + flipped_at) * tbit + 5e-9] = 0.0 if high else vdd
    return numpy.column_stack([time, time * 0, time * 0, dout, time * 0])


@pytest.mark.parametrize("bits", ["1001", "0110"])
def test_bits_read_late_in_each_bit(bits):
    assert datasheet_plots.bits_read(waves(bits), 1.8) == bits


def test_pattern_of_the_plot_passes():
    datasheet_plots.check_bits(waves(datasheet_plots.PATTERN), 1.8, "tt")


def test_dout_that_flips_at_the_falling_edge_fails():
    pattern = datasheet_plots.PATTERN
    flipped = pattern.translate(str.maketrans("01", "10"))
    with pytest.raises(PlotError, match=f"DOUT read {flipped} at tt, where the inputs gave {pattern}"):
        datasheet_plots.check_bits(waves(pattern, flipped_at=0.5), 1.8, "tt")


def test_waveforms_that_end_before_the_last_read_fail():
    short = waves("1001")[:1961]
    with pytest.raises(PlotError, match="the waveforms end at 490 us, before DOUT gives the last bit at 495 us"):
        datasheet_plots.bits_read(short, 1.8)


def test_transient_of_the_plot_deck_runs_past_the_last_read():
    text = datasheet_plots.deck("tt", {"process": "tt", "vdd": 1.8, "temp": 27}, "top.spice", "waves.txt")
    assert datasheet_plots.check_transient(text) >= 4.95 * datasheet_plots.TBIT


@pytest.mark.parametrize("line, words", [
    (".tran 1u {4.9*tbit} 0 1u", "the waveform deck stops at 490 us, before DOUT gives the last bit at 495 us"),
    (".tran 1u 500u 0 1u", "the waveform deck has no .tran whose stop time is a number of bits"),
])
def test_transient_that_stops_before_the_last_read_fails(line, words):
    with pytest.raises(PlotError, match=words.replace(".", r"\.")):
        datasheet_plots.check_transient(f"* deck\n{line}\n.end\n")


def test_layout_of_the_run_passes(tmp_path):
    layout = tmp_path / "integrating_sampler.gds"
    layout.write_bytes(b"layout")
    run = SimpleNamespace(report={"inputs": {str(layout): hashlib.sha256(b"layout").hexdigest()}})
    datasheet_plots.check_layout(run, layout)


def test_other_layout_fails(tmp_path):
    layout = tmp_path / "integrating_sampler.gds"
    layout.write_bytes(b"layout moved")
    run = SimpleNamespace(report={"inputs": {str(layout): hashlib.sha256(b"layout").hexdigest()}})
    with pytest.raises(PlotError, match="is not the layout of the run"):
        datasheet_plots.check_layout(run, layout)


def test_missing_layout_fails(tmp_path):
    layout = tmp_path / "integrating_sampler.gds"
    run = SimpleNamespace(report={"inputs": {str(layout): hashlib.sha256(b"layout").hexdigest()}})
    with pytest.raises(PlotError, match="cannot read"):
        datasheet_plots.check_layout(run, layout)


def test_layout_the_report_does_not_hash_fails(tmp_path):
    layout = tmp_path / "integrating_sampler.gds"
    layout.write_bytes(b"layout")
    with pytest.raises(PlotError, match="is not the layout of the run"):
        datasheet_plots.check_layout(SimpleNamespace(report={"inputs": {}}), layout)
