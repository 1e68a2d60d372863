"""scripts/lef_pins.py: the datasheet's pin table from a LEF. A known LEF gives each pin's edge and
position from the macro's lower-left (ORIGIN taken in), a strap its extent; a LEF it cannot read
fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import lef_pins  # noqa: E402

LEF = """MACRO blk
  ORIGIN 10.000 20.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN A
    PORT
      LAYER met4 ;
        RECT -10.000 5.000 -8.000 7.000 ;
    END
  END A
  PIN Y
    PORT
      LAYER met2 ;
        RECT 40.000 -20.000 40.280 -19.000 ;
    END
  END Y
  PIN VDD
    PORT
      LAYER met4 ;
        RECT 85.000 -20.000 89.000 30.000 ;
    END
  END VDD
  OBS
      LAYER met1 ;
        RECT -10.000 -20.000 90.000 30.000 ;
  END
END blk
"""


def test_known_pins():
    text = lef_pins.table(*lef_pins.read_lef(LEF))
    assert "| A | met4 | left | y = 26.00 |" in text
    assert "| Y | met2 | bottom | x = 50.14 |" in text
    assert "| VDD | met4 | strap by the right edge, full height | x 95.00 .. 99.00, y 0.00 .. 50.00 |" in text
    assert text.startswith("Macro 100.00 x 50.00 um (5,000 um^2). Obstructions on met1.")


def test_a_pin_on_no_edge_fails():
    with pytest.raises(lef_pins.PinError, match="touches no edge"):
        lef_pins.table(*lef_pins.read_lef(LEF.replace("RECT -10.000 5.000", "RECT 0.000 5.000")))


@pytest.mark.parametrize("broken", [LEF.replace("  SIZE 100.000 BY 50.000 ;\n", ""),
                                    LEF.replace("        RECT 40.000 -20.000 40.280 -19.000 ;\n", "")])
def test_a_lef_it_cannot_read_fails(broken):
    with pytest.raises(lef_pins.PinError):
        lef_pins.read_lef(broken)


def test_a_missing_lef_fails(tmp_path):
    assert lef_pins.main([str(tmp_path / "none.lef")]) == 1
