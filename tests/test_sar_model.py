import numpy as np
import pytest

from rovsar.model import sar

VREF_V = 1.2
LSB_V = 2 * VREF_V / 1024
IDEAL = np.ones(512)


def mismatched(sigma, seed):
    rng = np.random.default_rng(seed)
    return 1 + sigma * rng.standard_normal(512), 1 + sigma * rng.standard_normal(512)


def test_unit_order():
    bits = sar.unit_bits(10)
    assert len(bits) == 512
    assert [int(np.sum(bits == bit)) for bit in range(8, -1, -1)] == [256, 128, 64, 32, 16, 8, 4, 2, 1]
    assert bits[0] == 8 and bits[255] == 8 and bits[256] == 7 and bits[510] == 0 and bits[511] == -1
    assert sar.bit_caps(IDEAL, 10).tolist() == [256, 128, 64, 32, 16, 8, 4, 2, 1, 1]


def test_ideal_codes():
    codes = np.array([0, 1, 100, 511, 512, 777, 1022, 1023])
    centres_v = (codes - 512 + 0.5) * LSB_V
    assert sar.convert(centres_v, IDEAL, IDEAL, VREF_V).tolist() == codes.tolist()
    assert sar.convert([-2.0, 2.0, 1e-6, -1e-6], IDEAL, IDEAL, VREF_V).tolist() == [0, 1023, 512, 511]


def test_ideal_linearity():
    edges = sar.transitions(IDEAL, IDEAL, VREF_V)
    assert edges.shape == (1023,)
    assert np.allclose(edges, (np.arange(1, 1024) - 512) * LSB_V, rtol=0, atol=1e-12)
    dnl, inl = sar.dnl_inl(edges)
    assert dnl.shape == (1022,) and inl.shape == (1023,)
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-9


def test_top_plate_parasitic():
    edges = sar.transitions(IDEAL, IDEAL, VREF_V, parasitic_p=512.0, parasitic_n=512.0)
    assert np.allclose(edges, (np.arange(1, 1024) - 512) * LSB_V / 2, rtol=0, atol=1e-12)


def test_exact_transitions_match_conversion():
    weights_p, weights_n = mismatched(0.05, 3)
    edges = sar.transitions(weights_p, weights_n, VREF_V, parasitic_p=40.0, parasitic_n=25.0)
    vdiff_v = np.linspace(-1.25, 1.25, 200001)
    codes = sar.convert(vdiff_v, weights_p, weights_n, VREF_V, parasitic_p=40.0, parasitic_n=25.0)
    assert np.array_equal(codes, np.searchsorted(edges, vdiff_v))


def test_ramp_histogram_matches_exact():
    weights_p, weights_n = mismatched(0.03, 7)
    exact = sar.transitions(weights_p, weights_n, VREF_V)
    ramp = sar.ramp_transitions(weights_p, weights_n, VREF_V, points_per_lsb=32)
    assert np.abs(ramp - exact).max() <= LSB_V / 32 / 2 * 1.0001
    assert np.allclose(sar.dnl_inl(ramp)[0], sar.dnl_inl(exact)[0], rtol=0, atol=0.04)


def hand_dnl(error):
    # one unit of the 256 bit on the P side is 1 + error, edges in units of VREF
    below_511 = 255 / (512 + error) - 256 / 512
    above_512 = (256 + error) / (512 + error) - 255 / 512
    first = -511 / 512
    last = (511 + error) / (512 + error)
    lsb = (last - first) / 1022
    return -below_511 / lsb - 1, above_512 / lsb - 1


@pytest.mark.parametrize("error", [0.5, -0.3])
def test_single_unit_error(error):
    weights = IDEAL.copy()
    weights[17] += error
    dnl_511, dnl_512 = hand_dnl(error)
    assert dnl_511 == pytest.approx(error / 2, rel=0.01)
    assert dnl_512 == pytest.approx(error / 2, rel=0.01)

    dnl, _ = sar.dnl_inl(sar.transitions(weights, IDEAL, VREF_V))
    assert dnl[510] == pytest.approx(dnl_511, abs=1e-9)
    assert dnl[511] == pytest.approx(dnl_512, abs=1e-9)
    assert np.abs(np.delete(dnl, [510, 511])).max() < abs(error) / 4 + 0.001

    dnl, _ = sar.dnl_inl(sar.transitions(IDEAL, weights, VREF_V))
    assert dnl[510] == pytest.approx(dnl_512, abs=1e-9)
    assert dnl[511] == pytest.approx(dnl_511, abs=1e-9)


def test_lsb_unit_error():
    weights = IDEAL.copy()
    weights[510] = 1.25
    dnl, _ = sar.dnl_inl(sar.transitions(weights, IDEAL, VREF_V))
    codes = np.arange(1, 1023)
    assert np.abs(dnl[codes % 4 == 2] - 0.25).max() < 0.002
    assert np.abs(dnl[codes % 4 == 1]).max() < 0.002
    assert np.abs(dnl[codes % 4 == 3] + 0.25).min() < 0.002


def test_batched_transitions():
    weights_p, weights_n = mismatched(0.02, 5)
    batch = sar.transitions(np.stack([weights_p, IDEAL]), np.stack([weights_n, IDEAL]), VREF_V)
    assert batch.shape == (2, 1023)
    assert np.allclose(batch[0], sar.transitions(weights_p, weights_n, VREF_V))
    assert np.allclose(batch[1], sar.transitions(IDEAL, IDEAL, VREF_V))


def test_yield():
    assert sar.linearity_yield(0.0, 20, 1, 0.5, 1.0) == 1.0
    assert sar.linearity_yield(0.2, 20, 1, 0.5, 1.0) == 0.0
    yields = [sar.linearity_yield(sigma, 100, 4, 0.5, 1.0) for sigma in (0.005, 0.01, 0.015, 0.02, 0.03, 0.05)]
    assert yields == sorted(yields, reverse=True)
    assert yields[0] == 1.0 and yields[-1] < 0.5
    assert sar.linearity_yield(0.02, 100, 4, 0.5, 1.0) == yields[3]


@pytest.mark.parametrize("which", ["dnl", "inl"])
def test_yield_limits(which):
    dnl_max, inl_max = sar.mismatch_linearity(0.03, 1, 9)
    limits = {"dnl": dnl_max[0], "inl": inl_max[0]}
    for scale, expected in ((1.001, 1.0), (0.999, 0.0)):
        trial = {"dnl": 10.0, "inl": 10.0}
        trial[which] = limits[which] * scale
        assert sar.linearity_yield(0.03, 1, 9, trial["dnl"], trial["inl"]) == expected


def test_energy_hand_values():
    assert sar.monotonic_energy(IDEAL, IDEAL) == 255.5
    assert sar.conventional_energy() == pytest.approx(1363.3, abs=0.05)
    assert sar.monotonic_energy(IDEAL, IDEAL, vref_v=1.2) == pytest.approx(255.5 * 1.44)
    assert sar.monotonic_energy(IDEAL, IDEAL, parasitic_p=512.0, parasitic_n=512.0) == pytest.approx(127.75)
    assert sar.monotonic_energy(2 * IDEAL, 2 * IDEAL) == pytest.approx(511.0)


# COMPARATOR OFFSET
def stepped(first_v, rest_v, split=1):
    offsets = np.full(10, rest_v, dtype=float)
    offsets[:split] = first_v
    return offsets


def test_offsets_match_conversion():
    weights_p, weights_n = mismatched(0.05, 3)
    offsets = np.random.default_rng(12).normal(0.0, 2 * LSB_V, 10)
    arrays = dict(parasitic_p=40.0, parasitic_n=25.0)
    edges = sar.transitions(weights_p, weights_n, VREF_V, offsets_v=offsets, **arrays)

    step_v = LSB_V / 32
    vdiff_v = np.arange(-1.3, 1.3, step_v)
    codes = sar.convert(vdiff_v, weights_p, weights_n, VREF_V, offsets_v=offsets, **arrays)
    assert np.array_equal(codes, np.searchsorted(edges, vdiff_v))
    ramp = sar.histogram_transitions(codes, vdiff_v[0], step_v)
    assert np.abs(ramp - edges).max() <= step_v / 2 * 1.0001

    assert np.array_equal(sar.transitions(weights_p, weights_n, VREF_V, offsets_v=np.zeros(10), **arrays),
                          sar.transitions(weights_p, weights_n, VREF_V, **arrays))
    assert np.array_equal(sar.convert(vdiff_v, weights_p, weights_n, VREF_V, offsets_v=np.zeros(10), **arrays),
                          sar.convert(vdiff_v, weights_p, weights_n, VREF_V, **arrays))


def test_batched_offsets():
    weights_p, weights_n = mismatched(0.02, 5)
    first, second = stepped(0.0, LSB_V), stepped(-3e-3, 1e-3, split=4)
    batch = sar.transitions(np.stack([weights_p, IDEAL]), np.stack([weights_n, IDEAL]), VREF_V,
                            offsets_v=np.stack([first, second]))
    assert np.array_equal(batch[0], sar.transitions(weights_p, weights_n, VREF_V, offsets_v=first))
    assert np.array_equal(batch[1], sar.transitions(IDEAL, IDEAL, VREF_V, offsets_v=second))

    spread = sar.transitions(weights_p, weights_n, VREF_V, offsets_v=np.stack([first, second, first]))
    assert spread.shape == (3, 1023)
    assert np.array_equal(spread[1], sar.transitions(weights_p, weights_n, VREF_V, offsets_v=second))


@pytest.mark.parametrize("offset_v", [3e-3, -7e-3])
def test_common_offset_shifts_every_transition(offset_v):
    weights_p, weights_n = mismatched(0.03, 8)
    plain = sar.transitions(weights_p, weights_n, VREF_V, parasitic_p=40.0)
    shifted = sar.transitions(weights_p, weights_n, VREF_V, parasitic_p=40.0, offsets_v=np.full(10, offset_v))
    assert np.abs(shifted - plain - offset_v).max() < 1e-12
    for before, after in zip(sar.dnl_inl(plain), sar.dnl_inl(shifted)):
        assert np.abs(after - before).max() < 1e-9


@pytest.mark.parametrize("step_lsb, expected", [
    (1.0, {510: -1.0, 511: 1.0}),  # code 511 is lost, code 512 is two LSB wide
    (-1.0, {510: 1.0, 511: -1.0}),
    (2.0, {509: -1.0, 510: -1.0, 511: 2.0}),
])
def test_offset_step_after_first_decision(step_lsb, expected):
    # 0.2% unit mismatch alone gives up to 0.02 LSB of DNL, so the step must land within 0.05 LSB of its size
    tolerance = 0.05
    weights_p, weights_n = mismatched(0.002, 11)
    plain, _ = sar.dnl_inl(sar.transitions(weights_p, weights_n, VREF_V))
    assert np.abs(plain).max() < tolerance

    dnl, _ = sar.dnl_inl(sar.transitions(weights_p, weights_n, VREF_V, offsets_v=stepped(0.0, step_lsb * LSB_V)))
    codes = list(expected)
    assert np.abs(dnl[codes] - list(expected.values())).max() < tolerance
    assert np.abs(np.delete(dnl, codes)).max() < tolerance


def test_offset_worst_per_sample():
    wide = stepped(0.0, 0.6 * LSB_V)
    narrow = stepped(0.0, -0.3 * LSB_V, split=2)
    for order, worst in (((wide, narrow), [0.6, 0.3]), ((narrow, wide), [0.3, 0.6])):
        dnl_max, inl_max = sar.offset_linearity(0.0, np.stack(order), 1, VREF_V)
        assert np.abs(dnl_max - worst).max() < 1e-9
        assert np.abs(inl_max - worst).max() < 1e-9


def test_offset_yield_without_offsets():
    for sigma in (0.005, 0.02, 0.03, 0.05):
        expected = sar.linearity_yield(sigma, 100, 4, 0.5, 1.0)
        assert sar.offset_linearity_yield(sigma, np.zeros((100, 10)), 4, 0.5, 1.0) == expected
    plain = sar.mismatch_linearity(0.02, 100, 4)
    scaled = sar.offset_linearity(0.02, np.zeros((100, 10)), 4, VREF_V)
    for before, after in zip(plain, scaled):
        assert np.abs(after - before).max() < 1e-9


def test_offset_yield_step():
    def share(step_lsb):
        offsets = np.tile(stepped(0.0, step_lsb * LSB_V), (40, 1))
        return sar.offset_linearity_yield(0.005, offsets, 2, 0.5, 10.0)

    assert share(0.0) == 1.0
    assert share(0.25) == 1.0
    assert share(0.5) < 1.0
    assert share(1.0) == 0.0


@pytest.mark.parametrize("which", ["dnl", "inl"])
def test_offset_yield_limits(which):
    offsets = stepped(0.0, 0.4 * LSB_V, split=3)[None, :]
    arrays = dict(parasitic_p=30.0, parasitic_n=30.0)
    dnl_max, inl_max = sar.offset_linearity(0.01, offsets, 9, VREF_V, **arrays)
    limits = {"dnl": dnl_max[0], "inl": inl_max[0]}
    for scale, expected in ((1.001, 1.0), (0.999, 0.0)):
        trial = {"dnl": 10.0, "inl": 10.0}
        trial[which] = limits[which] * scale
        assert sar.offset_linearity_yield(0.01, offsets, 9, trial["dnl"], trial["inl"], VREF_V, **arrays) == expected


@pytest.mark.parametrize("call", [
    lambda: sar.convert(0.1, IDEAL, IDEAL, offsets_v=np.zeros(9)),
    lambda: sar.convert(0.1, IDEAL, IDEAL, offsets_v=np.zeros((2, 10))),
    lambda: sar.convert(0.1, IDEAL, IDEAL, offsets_v=0.0),
    lambda: sar.convert(0.1, IDEAL, IDEAL, offsets_v=np.append(np.zeros(9), np.nan)),
    lambda: sar.convert(0.1, IDEAL, IDEAL, offsets_v="0.001"),
    lambda: sar.convert(0.1, IDEAL, IDEAL, offsets_v=["0.001"] * 10),
    lambda: sar.convert(0.1, IDEAL, IDEAL, offsets_v=[0.0] * 9 + [None]),
    lambda: sar.convert(0.1, IDEAL, IDEAL, offsets_v=[[0.0] * 10, [0.0] * 9]),
    lambda: sar.transitions(IDEAL, IDEAL, offsets_v=np.zeros(11)),
    lambda: sar.transitions(IDEAL, IDEAL, offsets_v=np.full(10, np.inf)),
    lambda: sar.transitions(IDEAL, IDEAL, offsets_v="abc"),
    lambda: sar.transitions(np.ones((2, 512)), np.ones((2, 512)), offsets_v=np.zeros((3, 10))),
    lambda: sar.offset_linearity(0.01, np.zeros(10), 1),
    lambda: sar.offset_linearity(0.01, np.zeros((4, 9)), 1),
    lambda: sar.offset_linearity(0.01, np.full((4, 10), np.nan), 1),
    lambda: sar.offset_linearity(0.01, "abc", 1),
    lambda: sar.offset_linearity_yield(0.01, np.zeros((4, 10), dtype=bool), 1, 0.5, 1.0),
])
def test_garbled_offsets(call):
    with pytest.raises(ValueError, match="offsets_v"):
        call()


@pytest.mark.parametrize("call", [
    lambda: sar.convert(0.1, np.ones(511), IDEAL),
    lambda: sar.convert(0.1, IDEAL, np.ones(513)),
    lambda: sar.convert(0.1, np.append(np.ones(511), np.nan), IDEAL),
    lambda: sar.convert(0.1, IDEAL, np.append(np.ones(511), -1.0)),
    lambda: sar.convert(np.nan, IDEAL, IDEAL),
    lambda: sar.convert(0.1, IDEAL, IDEAL, vref_v=0.0),
    lambda: sar.convert(0.1, IDEAL, IDEAL, parasitic_p=np.nan),
    lambda: sar.convert(0.1, IDEAL, IDEAL, resolution_bits=9),
    lambda: sar.convert(0.1, IDEAL, IDEAL, resolution_bits=10.0),
    lambda: sar.transitions(np.ones(256), np.ones(256)),
    lambda: sar.transitions(IDEAL, np.full(512, np.inf)),
    lambda: sar.dnl_inl(np.arange(1000.0)),
    lambda: sar.dnl_inl(np.append(np.arange(1022.0), np.nan)),
    lambda: sar.dnl_inl(np.zeros(1023)),
    lambda: sar.histogram_transitions(np.arange(1, 1024), -1.0, 0.001),
    lambda: sar.histogram_transitions(np.arange(1024)[::-1], -1.0, 0.001),
    lambda: sar.histogram_transitions(np.arange(1025), -1.0, 0.001),
    lambda: sar.linearity_yield(np.nan, 10, 1, 0.5, 1.0),
    lambda: sar.linearity_yield(0.01, 0, 1, 0.5, 1.0),
    lambda: sar.linearity_yield(0.01, 10, 1, 0.0, 1.0),
    lambda: sar.monotonic_energy(np.ones(511), IDEAL),
    lambda: sar.offset_linearity(np.nan, np.zeros((4, 10)), 1),
    lambda: sar.offset_linearity(0.01, np.zeros((4, 10)), 1, vref_v=-1.2),
    lambda: sar.offset_linearity(0.01, np.zeros((4, 10)), 1, parasitic_p=np.ones(4)),
    lambda: sar.offset_linearity(0.01, np.zeros((4, 10)), 1, parasitic_n=-1.0),
    lambda: sar.offset_linearity(0.01, np.zeros((0, 10)), 1),
    lambda: sar.offset_linearity_yield(0.01, np.zeros((4, 10)), 1, 0.0, 1.0),
    lambda: sar.offset_linearity_yield(0.01, np.zeros((4, 10)), 1, 0.5, np.nan),
])
def test_garbled_input(call):
    with pytest.raises(ValueError):
        call()
