from pathlib import Path


def write_ramp(path, up, down=None, vdd=0.5, steps=1000):
    """A ramp as wrdata writes it, the input from 0 to vdd and back, the output up(x) going up and down(x) back."""
    down = down or up
    lines = [" time              v(a)              v(y)"]
    for step in range(2 * steps + 1):
        rising = step <= steps
        x = vdd * (step if rising else 2 * steps - step) / steps
        lines.append(f" {step * 5e-3:.10e}  {x:.10e}  {(up if rising else down)(x):.10e}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
