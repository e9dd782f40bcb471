"""The process view `pemsyn tech` writes (build/tech.json, docs/views.md):
corners, the corners CI checks, the drive rows and the finger widths pemsyn
draws.  The benches read these facts here and keep no copy of them."""
import json
import math
from collections import namedtuple

# Device classes of the slice, by kind and where the source sits.
CLASSES = ("nmos_source_vss", "nmos_source_bus", "pmos_source_vdd", "pmos_source_bus")


def device_class(pmos, source):
    """The finger class of a device from its kind and its source net."""
    if pmos:
        return "pmos_source_vdd" if source.upper() == "VDD" else "pmos_source_bus"
    return "nmos_source_vss" if source.upper() == "VSS" else "nmos_source_bus"


# One corner: section of cornerMOSlv.lib, temperature (C), supply (V).
Corner = namedtuple("Corner", "name models temp vdd")


class ProcessError(Exception):
    """A process view that cannot be read; the message names file and key."""


class Process:
    def __init__(self, path):
        self.path = path
        try:
            with open(path) as f:
                js = json.load(f)
        except OSError as e:
            raise ProcessError("%s: cannot read the process view (%s); the root Makefile "
                               "writes it with `pemsyn tech`" % (path, e.strerror))
        except ValueError as e:
            raise ProcessError("%s: not valid JSON (%s)" % (path, e))
        self.corners = {}
        for name, c in self._get(js, "corners", dict).items():
            try:
                self.corners[name] = Corner(name, str(c["models"]), float(c["temp_c"]),
                                            float(c["vdd"]))
            except (KeyError, TypeError, ValueError) as e:
                raise ProcessError("%s: corners.%s needs models, temp_c and vdd (%s)" %
                                   (path, name, e))
        self.check_corners = self._get(js, "check_corners", list)
        for c in self.check_corners:
            self.corner(c, "check_corners")
        drives = self._get(js, "drives", dict)
        if not drives or not all(isinstance(f, int) and f > 0 for f in drives.values()):
            raise ProcessError("%s: drives must map drive names to positive integers" % path)
        # drive name -> factor, smallest first
        self.drives = dict(sorted(drives.items(), key=lambda d: d[1]))
        self.grid = self._get(js, "grid_nm", int) / 1000
        # the narrowest and the widest finger pemsyn draws, um
        self.finger_min = self._get(js, "finger_min_nm", int) / 1000
        self.finger_max = self._get(js, "finger_max_nm", int) / 1000
        if not 0 < self.finger_min <= self.finger_max:
            raise ProcessError("%s: finger_min_nm %g > finger_max_nm %g" %
                               (path, self.finger_min * 1e3, self.finger_max * 1e3))
        # the widest finger of each device class (docs/slice.md): NMOS and
        # PMOS with their source on their rail or on a bus; a process view
        # without the classes limits every device to finger_max_nm
        by = js.get("finger_max_by_class_nm", {c: js["finger_max_nm"] for c in CLASSES})
        if not isinstance(by, dict) or set(by) != set(CLASSES) or \
                not all(isinstance(v, int) and v >= self.finger_min * 1000 for v in by.values()):
            raise ProcessError("%s: finger_max_by_class_nm must give %s in nm, each at least "
                               "finger_min_nm" % (path, ", ".join(CLASSES)))
        self.finger_max_by = {c: v / 1000 for c, v in by.items()}

    def _get(self, js, key, kind):
        if key not in js:
            raise ProcessError("%s: no key %s" % (self.path, key))
        if not isinstance(js[key], kind):
            raise ProcessError("%s: %s is not a %s" % (self.path, key, kind.__name__))
        return js[key]

    def corner(self, name, where="corner"):
        if name not in self.corners:
            raise ProcessError("%s: %s %s is not one of the corners %s" %
                               (self.path, where, name, ", ".join(self.corners)))
        return self.corners[name]

    def finger_range(self, step, cls="nmos_source_bus"):
        """The finger widths pemsyn draws for a device class that lie on a
        search step (um); by default those of a pair device."""
        lo = math.ceil(round(self.finger_min / step, 6)) * step
        hi = math.floor(round(self.finger_max_by[cls] / step, 6)) * step
        return round(lo, 3), round(hi, 3)
