"""The three parts: each one's sign-off configuration, drawn core, target frequency, record label, block benches
and the trim engine bench's oscillator table."""

import collections
import pathlib


class Part(collections.namedtuple("Part", "config core fclk label benches table")):
    @property
    def top(self):
        """The top-level cell, whose name the configuration's file carries."""
        return pathlib.PurePath(self.config).stem


# the 1 MHz part has no comparators of its own to time
PARTS = {
    "2m": Part("signoff/redramp.toml", "redramp_core", 2.0e6, "",
               ("trim", "cmp_delay", "core", "headroom", "pd"), "tests/cases/oscillator_codes.txt"),
    "1m": Part("signoff/redramp_1m.toml", "redramp_core_1m", 1.0e6, ", 1 MHz part",
               ("trim", "core", "headroom", "pd"), "tests/cases/oscillator_codes_1m.txt"),
    "4m": Part("signoff/redramp_4m.toml", "redramp_core_4m", 4.0e6, ", 4 MHz part",
               ("trim", "cmp_delay", "core", "headroom", "pd"), "tests/cases/oscillator_codes_4m.txt"),
}
