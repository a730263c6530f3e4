"""ngspice session through the shared library."""

import ctypes
import ctypes.util
import math
import os
import sys

import numpy


class SpiceError(RuntimeError):
    """A simulation that failed or printed an error."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that void a run wherever they appear
ERROR_MARKS = ("error", "timestep too small", "singular matrix", "could not find", "unknown", "aborted")

# Settings that signoff gives its own decks
SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")


def find_library():
    """Return the path of libngspice."""
    for name in (os.environ.get("NGSPICE_LIBRARY"), "libngspice.so.0", ctypes.util.find_library("ngspice")):
        if not name:
            continue
        try:
            ctypes.CDLL(name)
        except OSError:
            continue
        return name
    raise SpiceError("libngspice not found: install ngspice's shared library or set NGSPICE_LIBRARY")


def is_error(line):
    """Tell whether an ngspice output line reports a failure."""
    text = line.lower()
    if text.startswith("stderr"):
        text = text[len("stderr"):]
        if "warning" in text and "error" not in text:
            return False
        return any(mark in text for mark in ERROR_MARKS)
    return "error" in text and "measure" in text


class Session:
    """One ngspice process, driven command by command."""

    _library = None

    def __init__(self, log=None):
        if Session._library is None:
            Session._library = ctypes.CDLL(find_library())
            Session._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            Session._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library = Session._library
        self.log = log
        self.lines = []
        self.exited = None
        self.loaded = False
        self._callbacks = (_SEND_CHAR(self._on_line), _SEND_STAT(self._on_status), _EXIT(self._on_exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        for setting in SETTINGS:
            self.command(setting)

    def _on_line(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_status(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one control command and fail on any error it prints."""
        start = len(self.lines)
        code = self.library.ngSpice_Command(text.encode())
        new = self.lines[start:]
        bad = [line for line in new if is_error(line)]
        if code != 0 or bad or self.exited is not None:
            raise SpiceError("ngspice failed on '%s': %s" % (text[:80], "; ".join(bad) or "status %s" % code))
        return new

    def load(self, netlist_lines):
        """Read a circuit given as a list of lines, title first."""
        array = (ctypes.c_char_p * (len(netlist_lines) + 1))()
        for index, line in enumerate(netlist_lines):
            array[index] = line.encode()
        array[len(netlist_lines)] = None
        start = len(self.lines)
        code = self.library.ngSpice_Circ(array)
        bad = [line for line in self.lines[start:] if is_error(line)]
        if code != 0 or bad:
            raise SpiceError("ngspice could not read the circuit: %s" % ("; ".join(bad) or "status %s" % code))
        self.loaded = True

    def vector(self, name):
        """Return a real vector of the current plot as an array."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError("no vector %s in plot %s" % (name, self.library.ngSpice_CurPlot().decode()))
        length = info.contents.length
        if not info.contents.real or length == 0:
            raise SpiceError("vector %s is empty or complex" % name)
        return numpy.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def now(self):
        """Return the last time point of the running transient."""
        return float(self.vector("time")[-1])


def progress(message):
    """Report progress on stderr, keeping stdout for figures."""
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


def print_figure(name, value, reason=""):
    """Print a figure for signoff as "name = value", or nan with its reason on a comment line."""
    if math.isnan(value):
        print("%s = nan" % name)
        if reason:
            print("# %s: %s" % (name, reason))
    else:
        print("%s = %.6g" % (name, value))


def signoff_environment(bench):
    """Return the settings that signoff gives a command bench, or None after saying what is missing."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "cells": os.environ["SIGNOFF_NETLIST"],
            "workdir": os.environ.get("SIGNOFF_DIR", "."),
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        progress("%s: %s is not set; run this bench through signoff" % (bench, missing))
    except ValueError as garbled:
        progress("%s: unreadable supply or temperature: %s" % (bench, garbled))
    return None
