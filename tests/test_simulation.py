import pytest

from donor_lattice.ngspice import NgspiceError, operating_point

PHOTOCURRENT = 20e-9


def kit_header(pixel_design):
    return f".lib {pixel_design.kit_library} tt\n.option gmin=1e-15\n"


def pixel_bench(pixel_design, netlist, lit):
    # a dark neighbour sits at the same base voltage, so PS_NEXT joins PS
    return f"""* retina_pixel bench, {lit} lit
{kit_header(pixel_design)}.include {netlist}
x1 VDD33 VE 0 VG VBI PD ROW_B SEL_B DSEL_B ISO SMO PI PS PS retina_pixel
vsupply VDD33 0 3.3
vemitter VE 0 3.3
vrow ROW_B 0 0
vselect SEL_B 0 0
vdeselect DSEL_B 0 3.3
vdischarge PD 0 0
vgate VG 0 0
vbody VBI 0 0
viso ISO 0 3.3
vsmo SMO 0 3.3
iphoto {lit} 0 {PHOTOCURRENT}
"""


@pytest.fixture(scope="module")
def isolated_lit(pixel_design, pixel_netlist, tmp_path_factory):
    path, _ = pixel_netlist
    deck = pixel_bench(pixel_design, path, "PI")
    return operating_point(deck, {"iiso": "-i(viso)", "ismo": "-i(vsmo)", "vemitter": "v(x1.ei)"},
                           tmp_path_factory.mktemp("isolated_lit"))


def test_isolated_emitter_matches_bare_transistors(pixel_design, isolated_lit, tmp_path):
    instances = "\n".join(f"xq{index} 0 base emitter sky130_fd_pr__pnp_05v5_W3p40L3p40"
                          for index in range(pixel_design.pnp_count))
    deck = f"""* {pixel_design.pnp_count} bare phototransistors
{kit_header(pixel_design)}{instances}
vemitter emitter 0 {isolated_lit['vemitter']!r}
iphoto base 0 {PHOTOCURRENT}
"""
    bare = operating_point(deck, {"iemitter": "-i(vemitter)"}, tmp_path)

    assert 0.2e-6 < isolated_lit["iiso"] < 0.6e-6
    assert isolated_lit["iiso"] == pytest.approx(bare["iemitter"], rel=0.02)


def test_dark_smoothing_base(isolated_lit):
    assert 0 <= isolated_lit["ismo"] < 1e-12


def test_lit_smoothing_base(pixel_design, pixel_netlist, tmp_path):
    path, _ = pixel_netlist
    lit = operating_point(pixel_bench(pixel_design, path, "PS"), {"ismo": "-i(vsmo)"}, tmp_path)

    assert 100e-9 < lit["ismo"] < 1e-6


def test_failed_run_is_reported(tmp_path):
    deck = """* garbled deck
x1 a b no_such_cell
vsource a 0 1
"""
    with pytest.raises(NgspiceError):
        operating_point(deck, {"va": "v(a)"}, tmp_path)


def test_missing_result_is_reported(tmp_path):
    deck = """* divider without the node asked for
vsource a 0 1
rload a 0 1k
"""
    with pytest.raises(NgspiceError, match=r"v\(b\)"):
        operating_point(deck, {"vb": "v(b)"}, tmp_path)


def test_transient_operating_point_is_a_failure(tmp_path, monkeypatch):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    def run(netlist, timeout=None, cwd=None, exe_log=False):
        (tmp_path / "bench.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
        return 0
    monkeypatch.setattr(NGspiceSimulator, "run", run)
    with pytest.raises(NgspiceError, match="transient operating point"):
        operating_point("* divider\nvsource a 0 1\nrload a 0 1k\n", {"va": "v(a)"}, tmp_path)


# the end of a wake-up transient, shared by the benches that start operating points from it

def test_wake_end_reads_every_node_at_the_end(tmp_path):
    from donor_lattice import benches
    deck = "wake of an rc\nvin in 0 pwl(0 1 5u 1 5.01u 0)\nr1 in out 1k\nc1 out 0 1n\n"
    values = benches.wake_end(deck, tmp_path, RuntimeError)
    assert values["in"] == pytest.approx(0.0, abs=1e-9)
    assert values["out"] == pytest.approx(0.0, abs=1e-6)


def test_wake_end_of_a_broken_deck_fails(tmp_path):
    from donor_lattice import benches
    with pytest.raises(RuntimeError, match="wake-up before the operating point|holds no node voltage"):
        benches.wake_end("broken\nr1 in\n", tmp_path, RuntimeError)


@pytest.mark.parametrize("deck", ["vrow ROW_GATE 0 0\nvrow2 X 0 0\n"])
def test_woken_source_falls_after_the_edge(deck):
    from donor_lattice import benches
    text = benches.woken(deck, "vrow", "ROW_GATE", 3.3, RuntimeError)
    assert text.splitlines()[0] == "vrow ROW_GATE 0 pwl(0 3.3 5e-06 3.3 5.01e-06 0)"
    assert text.splitlines()[1] == "vrow2 X 0 0"


@pytest.mark.parametrize("deck", ["vrow ROW_GATE 0 1\n", "vrow ROW_GATE 0 0\nvrow ROW_GATE 0 0\n", ""])
def test_woken_without_exactly_one_held_source_fails(deck):
    from donor_lattice import benches
    with pytest.raises(RuntimeError, match="exactly once"):
        benches.woken(deck, "vrow", "ROW_GATE", 3.3, RuntimeError)
