import gdstk
import pytest

from eleva.errors import GeometryError
from eleva.views.lef import text

DIFF = (65, 20)
POLY_LABEL = (66, 5)
MET1, MET1_PIN, MET1_LABEL = (68, 20), (68, 16), (68, 5)
MET2, MET2_PIN, MET2_LABEL = (69, 20), (69, 16), (69, 5)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, name, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=layer[1]))


def port(cell, metal, name, x0, y0, x1, y1):
    drawing, pin, label_layer = {"met1": (MET1, MET1_PIN, MET1_LABEL), "met2": (MET2, MET2_PIN, MET2_LABEL)}[metal]
    rect(cell, drawing, x0, y0, x1, y1)
    rect(cell, pin, x0, y0, x1, y1)
    label(cell, label_layer, name, (x0 + x1) / 2, (y0 + y1) / 2)


def refused(made, top, field):
    with pytest.raises(GeometryError) as caught:
        text(made, top)
    assert caught.value.field == field
    return caught.value


def test_small_cell_in_full():
    cell = gdstk.Cell("small")
    rect(cell, DIFF, 0, 0, 6, 4)

    # met1: port A at the left end of a strip, a second strip crossing its right end
    rect(cell, MET1, 0.5, 0.5, 3, 1)
    rect(cell, MET1_PIN, 0.5, 0.5, 1.5, 1)
    label(cell, MET1_LABEL, "A", 1, 0.75)
    rect(cell, MET1, 2.5, 0.8, 4, 1.5)

    # met2: port VDD on top of a column, one strip half over the pin, one stacked below the column
    rect(cell, MET2, 1, 1, 2, 3.5)
    rect(cell, MET2_PIN, 1, 3, 2, 3.5)
    label(cell, MET2_LABEL, "VDD", 1.5, 3.25)
    rect(cell, MET2, 1.5, 3.2, 3, 3.5)
    rect(cell, MET2, 1, 0.5, 2, 1)

    label(cell, POLY_LABEL, "G", 5, 3)

    assert text({"small": cell}, "small") == """\
# small, written by eleva

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO small
  CLASS BLOCK ;
  FOREIGN small 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.000 BY 4.000 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.500 0.500 1.500 1.000 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 1.000 3.000 2.000 3.500 ;
    END
  END VDD
  OBS
    LAYER met1 ;
      RECT 1.500 0.500 3.000 0.800 ;
      RECT 1.500 0.800 4.000 1.000 ;
      RECT 2.500 1.000 4.000 1.500 ;
    LAYER met2 ;
      RECT 1.000 0.500 2.000 3.000 ;
      RECT 2.000 3.200 3.000 3.500 ;
  END
END small

END LIBRARY
"""


def test_port_on_two_metals_is_one_pin():
    cell = gdstk.Cell("stacked")
    port(cell, "met1", "VSS", 0, 0, 2, 1)
    port(cell, "met2", "VSS", 0, 0, 2, 1)
    lef = text({"stacked": cell}, "stacked")
    assert lef.count("PIN VSS") == 1
    assert "USE GROUND ;\n    PORT\n      LAYER met1 ;\n        RECT 0.000 0.000 2.000 1.000 ;\n" \
        "      LAYER met2 ;\n        RECT 0.000 0.000 2.000 1.000 ;\n    END\n" in lef
    assert "OBS" not in lef


def test_cell_without_labels_is_refused():
    cell = gdstk.Cell("bare")
    rect(cell, MET1, 0, 0, 1, 1)
    label(cell, POLY_LABEL, "G", 0.5, 0.5)
    assert refused({"bare": cell}, "bare", "labels").value == "bare"


def test_label_over_no_shape_is_refused():
    cell = gdstk.Cell("adrift")
    rect(cell, MET1, 0, 0, 1, 1)
    rect(cell, MET2, 2, 0, 3, 1)
    label(cell, MET1_LABEL, "A", 2.5, 0.5)
    assert "A on met1" in str(refused({"adrift": cell}, "adrift", "label"))


def test_unknown_top_is_refused():
    refused({}, "absent", "top")


def test_origin_and_size_off_the_origin():
    cell = gdstk.Cell("offset")
    port(cell, "met1", "A", 2, 3, 5, 4)
    rect(cell, DIFF, 1.5, 3.5, 4, 6)
    lef = text({"offset": cell}, "offset")
    assert "  ORIGIN -1.500 -3.000 ;\n  SIZE 3.500 BY 3.000 ;\n" in lef
    assert "RECT 2.000 3.000 5.000 4.000 ;" in lef


def test_subcell_metal_is_flattened():
    inner = gdstk.Cell("inner")
    port(inner, "met1", "A", 0, 0, 1, 1)
    rect(inner, MET2, 0, 2, 1, 3)
    top = gdstk.Cell("outer")
    top.add(gdstk.Reference(inner, (10, 20)))

    # A copy of the inner label, as a ring gives, counts once
    label(top, MET1_LABEL, "A", 10.5, 20.5)
    made = {"inner": inner, "outer": top}
    lef = text(made, "outer")

    assert lef.count("PIN A") == 1
    assert "        RECT 10.000 20.000 11.000 21.000 ;\n" in lef
    assert "  OBS\n    LAYER met2 ;\n      RECT 10.000 22.000 11.000 23.000 ;\n  END\n" in lef
    assert len(top.references) == 1 and len(top.polygons) == 0
    assert text(made, "outer") == lef
