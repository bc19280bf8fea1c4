"""The row template's arithmetic: welts/template.py, the source of every number of the grid."""
import pytest

from welts import template as T


def gap(a, b):
    # Differences of grid numbers, snapped: a float residue must not turn 0.31 >= 0.31 false.
    return T.snap(a - b)


def test_row_and_site():
    # 12 Metal1 tracks of 0.42 um; one site is one Metal2 pitch.
    assert T.ROW_HEIGHT == 5.04
    assert T.ROW_HEIGHT == T.snap(12 * 0.42)
    assert T.SITE_WIDTH == 0.48


def test_every_number_is_on_the_grid():
    # Exactly on the 0.005 um grid (section 3): a value 1e-16 off can flip a '<' in a check.
    numbers = {k: v for k, v in vars(T).items()
               if k.isupper() and isinstance(v, (int, float)) and not isinstance(v, bool)}
    assert len(numbers) > 40
    for name, v in numbers.items():
        assert v == T.snap(v), name


def test_pin_tracks():
    # Tracks 2 to 10 carry signal pins; 1 and 11 are just past each limit.
    assert T.pin_track_y(2) == 0.84
    assert T.pin_track_y(10) == 4.2
    for k in (1, 11):
        with pytest.raises(ValueError):
            T.pin_track_y(k)


def test_tracks():
    assert T.track_y(12) == T.ROW_HEIGHT
    for k in (13, -1):
        with pytest.raises(ValueError):
            T.track_y(k)


def test_track_1_is_under_m1b_and_track_2_keeps_m1e():
    # Wire edge to rail edge: track y - half M1.a (0.08) - half rail (0.24).
    def space(k):
        return gap(T.track_y(k) - T.M1_A / 2, T.RAIL_WIDTH / 2)
    assert space(1) == 0.10
    assert space(1) < T.M1_B
    assert space(2) >= T.M1_E


def test_cell_width():
    assert T.cell_width(4) == 1.92
    for sites in (0, 1.5):
        with pytest.raises(ValueError):
            T.cell_width(sites)


def test_sites_for():
    assert T.sites_for(1.92) == 4
    assert T.sites_for(1.921) == 5
    with pytest.raises(ValueError):
        T.sites_for(0)


def test_tap_and_tie_distances():
    # 18 um is the placement limit (tapcell -distance 18); LU.a / LU.b allow 20 um.
    assert T.tap_ok(18.0)
    assert not T.tap_ok(18.005)
    assert T.tie_ok(20.0)
    assert not T.tie_ok(20.005)
    assert gap(T.LU_TIE_UM, T.TAP_DISTANCE_UM) == 2.0
    for f in (T.tap_ok, T.tie_ok):
        with pytest.raises(ValueError):
            f(-0.005)


def test_nwell_edge_keeps_nwd_and_nwc():
    # N+Activ stops NW.d below the NWell edge; P+Activ starts NW.c above it.
    assert gap(T.NWELL_Y, T.NDIFF_TOP) == T.NW_D
    assert gap(T.PDIFF_BOTTOM, T.NWELL_Y) == T.NW_C


def test_psd_band_edge():
    # The pSD band's lower edge keeps pSD.j from NFET gates and pSD.i around PFET gates.
    assert gap(T.PSD_Y0, T.NDIFF_TOP) >= T.PSD_J
    assert gap(T.PDIFF_BOTTOM, T.PSD_Y0) >= T.PSD_I


def test_ptap_psd_keeps_psdb():
    # Magic grows the ptap's pSD by pSD.c1; it keeps pSD.b from a neighbour's band
    # and from the next tap's ptap pSD.
    assert gap(T.PSD_Y0, T.PTAP_TOP + T.PSD_C1) >= T.PSD_B
    assert T.snap(2 * (T.PTAP_SIDE - T.PSD_C1)) >= T.PSD_B


def test_nwell_overhang_keeps_nwc_at_the_side():
    assert T.snap(T.NWELL_OVERHANG + T.ACTIV_SIDE) >= T.NW_C


def test_pmos_band_keeps_nwc_at_the_cell_top():
    # A cell alone ends its NWell at the cell top: P+Activ keeps NW.c from it (4.73 um),
    # which is tighter than the end-cap rule at VDD (4.77 um).
    assert T.PDIFF_TOP_MAX == 4.73
    assert gap(T.ROW_HEIGHT, T.PDIFF_TOP_MAX) >= T.NW_C
    assert gap(T.ROW_HEIGHT, T.PDIFF_TOP_MAX) < T.NW_C + T.GRID + 1e-9
    assert T.ROW_HEIGHT - T.PDIFF_TOP_MAX >= T.NDIFF_BOTTOM_MIN


def test_tap_psd_strip_under_vdd():
    # Two taps diagonal across the VDD rail would leave the cells' pSD bands meeting at one
    # corner point; the tap's own pSD strip under the rail is pSD.a high and keeps the
    # ntap pSD.d1 away.
    assert gap(T.ROW_HEIGHT, T.TAP_PSD_Y0) >= T.PSD_A
    assert gap(T.TAP_PSD_Y0, T.NTAP_TOP) >= T.PSD_D1
    assert gap(T.ROW_HEIGHT, T.NTAP_TOP) >= T.NW_E
