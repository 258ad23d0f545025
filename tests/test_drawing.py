from layout import drawing


def boxes(draw, layer, datatype=0):
    index = draw.layout.layer(drawing.LAYERS[layer][0], datatype)
    return sorted(shape.dbox.to_s() for shape in draw.cell.shapes(index).each() if shape.is_box())


def test_frame_moves_shapes_and_restores():
    draw = drawing.Drawing.new("block")
    with draw.frame(10.0, 5.0):
        draw.rect("Metal1", 0.0, 0.0, 1.0, 2.0)
        with draw.frame(1.0, 1.0):
            draw.rect("Metal2", 0.0, 0.0, 1.0, 1.0)
    draw.rect("Metal3", 0.0, 0.0, 1.0, 1.0)

    assert boxes(draw, "Metal1") == ["(10,5;11,7)"]
    assert boxes(draw, "Metal2") == ["(11,6;12,7)"]
    assert boxes(draw, "Metal3") == ["(0,0;1,1)"]


def test_cut_array_fills_and_centres():
    draw = drawing.Drawing.new("block")
    # (2.0 + 0.29) / 0.48 gives 4 columns; 0.19 high gives one row
    draw.cut_array("Via1", 0.0, 0.0, 2.0, 0.19, 0.19, 0.29)

    cuts = boxes(draw, "Via1")
    assert len(cuts) == 4
    assert cuts[0] == "(0.185,0;0.375,0.19)"
    assert cuts[-1] == "(1.625,0;1.815,0.19)"


def test_via_stack_has_every_level():
    draw = drawing.Drawing.new("block")
    draw.via_stack(0.0, 0.0, 10.0, 10.0, "Metal3", "TopMetal2")

    for metal in drawing.levels("Metal3", "TopMetal2"):
        assert boxes(draw, metal) == ["(0,0;10,10)"]
    # topvia2: (9 + 1.06) / 1.96 gives 5 by 5; topvia1: (9.16 + 0.42) / 0.84 gives 11 by 11
    assert len(boxes(draw, "TopVia2")) == 25
    assert len(boxes(draw, "TopVia1")) == 121
    # via3 and via4: (9.9 + 0.29) / 0.48 gives 21 by 21
    assert len(boxes(draw, "Via3")) == len(boxes(draw, "Via4")) == 21 * 21


def test_label_is_a_text_on_the_pin_layer():
    draw = drawing.Drawing.new("block")
    with draw.frame(2.0, 3.0):
        draw.label("vload", "TopMetal2", 1.0, 1.0)

    pin = draw.layout.layer(drawing.LAYERS["TopMetal2"][0], drawing.PIN_DATATYPE)
    texts = [shape.text for shape in draw.cell.shapes(pin).each() if shape.is_text()]
    assert [(text.string, text.x, text.y) for text in texts] == [("vload", 3000, 4000)]
