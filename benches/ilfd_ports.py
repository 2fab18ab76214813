# The trim width and ilfd_bias's port order are kept here alone, for every bench that builds the
# divider from Python.
TRIM_BITS = 5
TRIM_PINS = tuple(f"trim{bit}" for bit in range(TRIM_BITS))
ILFD_BIAS_PORTS = ("en", *TRIM_PINS, "boost", "iref", "vref", "vtail", "vdda", "vss")


class PortError(ValueError):
    pass


def bias_instance(name, nets):
    """An ilfd_bias instance line. NETS maps ports to nets, and a port not in NETS keeps its own name."""
    unknown = set(nets) - set(ILFD_BIAS_PORTS)
    if unknown:
        raise PortError(f"ilfd_bias has no port {', '.join(sorted(unknown))}")
    return f"X{name} " + " ".join(nets.get(port, port) for port in ILFD_BIAS_PORTS) + " ilfd_bias"


def trim_sources(code, vdd):
    """A DC source on every trim pin, set to CODE."""
    return "\n".join(f"V{pin} {pin} 0 {vdd if code >> bit & 1 else 0}" for bit, pin in enumerate(TRIM_PINS))
