def xschem_symbol(ports, right):
    """An xschem subcircuit symbol. The pins are written in port order, which is the order xschem netlists."""
    left = [port for port in ports if port not in right]
    right = [port for port in ports if port in right]
    height = 20 * (max(len(left), len(right)) + 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             "L 4 -80 0 80 0 {}", f"L 4 80 0 80 {height} {{}}", f"L 4 80 {height} -80 {height} {{}}",
             f"L 4 -80 {height} -80 0 {{}}"]
    for port in ports:
        side = right if port in right else left
        y = 20 * (side.index(port) + 1)
        if side is left:
            lines += [f"L 7 -100 {y} -80 {y} {{}}",
                      f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout}}",
                      f"T {{{port}}} -75 {y - 4} 0 0 0.2 0.2 {{}}"]
        else:
            lines += [f"L 7 80 {y} 100 {y} {{}}",
                      f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={port} dir=inout}}",
                      f"T {{{port}}} 75 {y - 4} 0 1 0 0.2 0.2 {{}}"]
    lines += [f"T {{@symname}} -60 {height + 5} 0 0 0.25 0.25 {{}}", "T {@name} -60 -20 0 0 0.25 0.25 {}"]
    return "\n".join(lines) + "\n"
