LEF_LAYERS = {"li": "li1", "m1": "met1", "m2": "met2"}


def _rect(rect):
    return f"RECT {rect.x1:.3f} {rect.y1:.3f} {rect.x2:.3f} {rect.y2:.3f} ;"


def abstract(layout, site, pins_order):
    """LEF text of one row cell: its site, pins on their labelled metal and every other metal as OBS."""
    box = layout.boundary
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY X Y ;", f"  SIZE 0.005 BY {box.height:.3f} ;", f"END {site}", "",
             f"MACRO {layout.name}", "  CLASS CORE ;", f"  FOREIGN {layout.name} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {box.width:.3f} BY {box.height:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    labels = {label.text: label for label in layout.labels if label.port}
    pinned = []
    for name in pins_order:
        label = labels.get(name)
        if label is None:
            continue
        lines += [f"  PIN {name}", f"    DIRECTION {label.direction.upper() if label.direction != 'bidirectional' else 'INOUT'} ;",
                  f"    USE {label.use or 'SIGNAL'} ;"]
        layer = {value: key for key, value in {"li": "li", "m1": "m1", "m2": "m2"}.items()}.get(label.layer)
        if layer:
            lines += ["    PORT", f"      LAYER {LEF_LAYERS[layer]} ;", f"        {_rect(label.rect)}", "    END"]
            pinned.append((label.layer, label.rect))
        lines.append(f"  END {name}")
    lines.append("  OBS")
    for magic_layer, lef_layer in LEF_LAYERS.items():
        rects = [rect for layer, rect in layout.shapes if layer == magic_layer and (layer, rect) not in pinned]
        if rects:
            lines.append(f"    LAYER {lef_layer} ;")
            lines += [f"      {_rect(rect)}" for rect in rects]
    lines += ["  END", f"END {layout.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
