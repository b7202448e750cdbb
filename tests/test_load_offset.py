"""Mirror load's offset through the schematic column"""
from pathlib import Path

import pytest
from bench import run_bench

from pixel_sizer import conveyor, devices, lookup, predict
from pixel_sizer.params import read_params

ROOT = Path(__file__).resolve().parent.parent

# every relative tolerance stays below 1/3, so a factor of 2 either way fails
TOLERANCE = 0.30
LOAD_OFFSETS_V = (0.0, 3e-3, -3e-3)
OUTPUT_LOAD = "XML2 OUT1 MIR VDD VDD "
OFFSET_SOURCE = "VLOADOFFSET"


def offset_deck(text, offsets):
    """The fpn testbench with a source in series with the gate of the conveyor's output-side load device,
    reading pixel r0c0 at each of its offsets in V."""
    lines = text.splitlines()
    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise ValueError("the fpn testbench has no single .control block")
    starts = [index for index, line in enumerate(lines) if line.startswith(".subckt conveyor ")]
    if len(starts) != 1:
        raise ValueError("the fpn testbench holds no single conveyor subcircuit")
    end = lines.index(".ends", starts[0])
    loads = [index for index in range(starts[0], end) if lines[index].startswith(OUTPUT_LOAD)]
    if len(loads) != 1:
        raise ValueError(f"the conveyor subcircuit has no single line starting '{OUTPUT_LOAD.strip()}'")

    # move XML2's gate onto a node of its own, one source above MIR
    lines[loads[0]] = lines[loads[0]].replace(OUTPUT_LOAD, "XML2 OUT1 LOADGATE VDD VDD ", 1)
    lines.insert(end, f"{OFFSET_SOURCE} LOADGATE MIR 0")

    # read r0c0 selected and then no pixel, at each offset
    control = [".control", "set num_threads=1", "set numdgt=12", "op", "let high = v(selbn)",
               "set high_value = $&high", "alter vsel1 dc = $high_value"]
    for offset in offsets:
        control += [f"alter v.xcv.{OFFSET_SOURCE.lower()} dc = {offset!r}", "alter vsel0 dc = 0", "op",
                    "let on_a = i(vz)", "let x_v = v(x)", "print on_a x_v",
                    "alter vsel0 dc = $high_value", "op", "let off_a = i(vz)", "print off_a"]
    control.append(".endc")
    first, last = lines.index(".control"), lines.index(".endc")
    return "\n".join(lines[:first] + control + lines[last + 1:]) + "\n"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("load_offset")
    deck = folder / "load_offset.spice"
    deck.write_text(offset_deck((ROOT / "benches/fpn.spice").read_text(), LOAD_OFFSETS_V))
    offsets = ", ".join(f"{value * 1e3:g}" for value in LOAD_OFFSETS_V)
    print(f"test_load_offset: running the fpn testbench at tt on the schematic netlists with {offsets} mV on XML2's gate")
    figures = run_bench(deck, folder / "run")
    for name in ("on_a", "x_v", "off_a"):
        assert len(figures.get(name, [])) == len(LOAD_OFFSETS_V), f"the offset run printed no {name} for each offset"

    # take the pixel current into Z and the column line at each offset
    currents = [on - off for on, off in zip(figures["on_a"], figures["off_a"])]
    return dict(zip(LOAD_OFFSETS_V, zip(currents, figures["x_v"])))


@pytest.fixture(scope="module")
def predicted():
    params = read_params(ROOT / "design/params.tcl", required=predict.PARAMS_NEEDED)
    pair, load = predict.input_stage(params, lookup.load(ROOT / "data/lookup.json"), "tt")
    pfet = devices.device(devices.load(ROOT / "data/devices.json"), "tt", devices.PFET)
    slope = predict.offset_slope(params, pfet)
    print(f"test_load_offset: gm_pair {pair['gm'] * 1e6:.4g} uS, gm_load {load['gm'] * 1e6:.4g} uS and the "
          f"full-scale current's slope {slope:.4g} /V at tt")
    return pair["gm"], load["gm"], slope


def test_load_offset_against_the_schematic(measured, predicted):
    gm_pair, gm_load, slope = predicted
    current, column = measured[0.0]
    assert current > 0, "the selected pixel should draw current from Z"
    for offset in LOAD_OFFSETS_V[1:]:
        shift = conveyor.input_offset(0.0, offset, gm_pair, gm_load)
        moved, moved_column = measured[offset]
        change = (moved - current) / current
        print(f"test_load_offset: {offset * 1e3:+g} mV on XML2: X moves {(moved_column - column) * 1e3:+.4f} mV, "
              f"tool {shift * 1e3:+.4f} mV; Ia moves {change * 100:+.4f} %, tool {-shift * slope * 100:+.4f} %")
        assert moved_column - column == pytest.approx(shift, rel=TOLERANCE)
        assert change == pytest.approx(-shift * slope, rel=TOLERANCE)


BENCH_LINES = ["** tb_fpn", ".control", "op", ".endc", ".subckt conveyor VDD GND IBIAS VREF X Z",
               "XML1 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0",
               "XML2 OUT1 MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0", ".ends", ".end"]


def test_offset_deck_moves_only_the_output_load():
    deck = offset_deck("\n".join(BENCH_LINES), (0.0, 2e-3)).splitlines()
    assert "XML1 MIR MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0" in deck
    assert "XML2 OUT1 LOADGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0" in deck
    assert deck.index("VLOADOFFSET LOADGATE MIR 0") < deck.index(".ends")
    assert "alter v.xcv.vloadoffset dc = 0.002" in deck
    print("test_load_offset: the offset deck moves XML2's gate alone and steps its source")


@pytest.mark.parametrize("dropped, message", [
    ("XML2 OUT1 MIR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=32.0", "no single line starting 'XML2"),
    (".subckt conveyor VDD GND IBIAS VREF X Z", "no single conveyor subcircuit"),
    (".control", "no single .control block"),
])
def test_offset_deck_refuses_a_garbled_bench(dropped, message):
    lines = [line for line in BENCH_LINES if line != dropped]
    with pytest.raises(ValueError, match=message):
        offset_deck("\n".join(lines), (0.0, 2e-3))
    print(f"test_load_offset: a bench without '{dropped}' stops the offset deck")
