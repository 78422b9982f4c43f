def xschem_symbol(cell, left, right):
    """An xschem subcircuit symbol with the left and right pin lists."""
    rows = max(len(left), len(right))
    height = 20 * (rows + 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             f"L 4 -80 0 80 0 {{}}", f"L 4 80 0 80 {height} {{}}", f"L 4 80 {height} -80 {height} {{}}",
             f"L 4 -80 {height} -80 0 {{}}"]
    for index, pin in enumerate(left, 1):
        y = 20 * index
        lines += [f"L 7 -100 {y} -80 {y} {{}}",
                  f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={pin} dir=inout}}",
                  f"T {{{pin}}} -75 {y - 4} 0 0 0.2 0.2 {{}}"]
    for index, pin in enumerate(right, 1):
        y = 20 * index
        lines += [f"L 7 80 {y} 100 {y} {{}}",
                  f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={pin} dir=inout}}",
                  f"T {{{pin}}} 75 {y - 4} 0 1 0 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -60 {height + 5} 0 0 0.25 0.25 {{}}", f"T {{@name}} -60 -20 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"
