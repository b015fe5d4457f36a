import pytest

from sulvo.magic import MagicError, merge_ports

PIN = """  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.2 0.1 0.3 0.2 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 0.3 0.1 0.4 0.2 ;
    END
  END A
  PIN B
    PORT
      LAYER Metal1 ;
        RECT 1.0 1.0 1.1 1.1 ;
    END
  END B
"""


def test_one_port_a_pin():
    merged = merge_ports(PIN)
    assert merged.count("PORT") == 2
    first = merged[merged.index("PIN A"):merged.index("END A")]
    assert first.count("LAYER Metal1") == 1 and first.count("LAYER Metal2") == 1
    assert all(rect in first for rect in ("0.1 0.1 0.2 0.2", "0.2 0.1 0.3 0.2", "0.3 0.1 0.4 0.2"))
    assert "1.0 1.0 1.1 1.1" in merged[merged.index("PIN B"):]


def test_merge_keeps_a_single_port():
    single = PIN[PIN.index("  PIN B"):]
    assert merge_ports(single) == single


def test_port_without_end_fails():
    with pytest.raises(MagicError):
        merge_ports("  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0 0 1 1 ;\n")


# a pin's own Metal2 moves from OBS into its port

from sulvo.geometry import Rect  # noqa: E402
from sulvo.magic import metal2_into_ports  # noqa: E402

WITH_OBS = """  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 0.400 0.700 ;
    END
  END A
  PIN B
    PORT
      LAYER Metal1 ;
        RECT 1.000 0.100 1.300 0.700 ;
    END
  END B
  OBS
      LAYER Metal1 ;
        RECT 2.000 0.100 2.160 0.700 ;
      LAYER Metal2 ;
        RECT 0.100 0.400 0.600 0.600 ;
        RECT 0.810 0.400 1.300 0.600 ;
        RECT 2.000 2.000 2.300 2.300 ;
  END
END X
"""


def test_own_metal2_into_port():
    # A's Metal2 as drawn, a few nm off Magic's grid; the port takes Magic's shape, and another net's
    # Metal2 M2.b away stays obstruction
    lef = metal2_into_ports(WITH_OBS, {"A": [Rect(102, 400, 597, 600)], "B": []})
    pin_a = lef[:lef.index("END A")]
    assert "LAYER Metal2 ;\n        RECT 0.100 0.400 0.600 0.600 ;\n    END" in pin_a
    assert "Metal2" not in lef[lef.index("PIN B"):lef.index("END B")]
    obs = lef[lef.index("OBS"):]
    assert "RECT 0.810 0.400 1.300 0.600 ;" in obs and "RECT 2.000 2.000 2.300 2.300 ;" in obs
    assert "RECT 0.100 0.400" not in obs and "RECT 2.000 0.100 2.160 0.700 ;" in obs


def test_metal2_beyond_snap_is_not_taken():
    # a shape 15 nm from A's drawn Metal2 is past SNAP, so A's port gets nothing of it
    lef = metal2_into_ports(WITH_OBS, {"A": [Rect(615, 400, 700, 600)]})
    assert "Metal2" not in lef[:lef.index("END A")]
    assert "RECT 0.100 0.400 0.600 0.600 ;" in lef[lef.index("OBS"):]


def test_no_metal2_leaves_lef_as_it_is():
    assert metal2_into_ports(WITH_OBS, {"A": [], "B": []}) == WITH_OBS


@pytest.mark.parametrize("text", [
    WITH_OBS.replace("  OBS\n", "").replace("  END\nEND X", "END X"),
    WITH_OBS.replace("RECT 2.000 2.000 2.300 2.300 ;", "POLYGON 2.000 2.000 2.300 2.300 2.0 2.3 ;"),
    WITH_OBS.replace("RECT 2.000 2.000 2.300 2.300 ;", "RECT 2.000 2.000 2.3x0 2.300 ;"),
])
def test_garbled_obs_refused(text):
    with pytest.raises(MagicError):
        metal2_into_ports(text, {"A": [Rect(100, 400, 600, 600)]})
