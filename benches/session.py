# ----------------------------------------------------------------------------
# session.py    One libngspice session driven from Python
# ----------------------------------------------------------------------------

import ctypes
import re
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"
PROBLEM = re.compile(r"error|fatal|interrupted|no circuit|ignored|too many|too few|not found|"
                     r"can't find|could not|unknown|singular|timestep too small", re.I)


class SessionError(Exception):
    pass


class VectorInfo(Structure):
    _fields_ = [("name", c_char_p), ("type", c_int), ("flags", c_short),
                ("real", POINTER(c_double)), ("complex", c_void_p), ("length", c_int)]


SendChar        = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
SendStat        = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
ControlledExit  = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
SendData        = CFUNCTYPE(c_int, c_void_p, c_int, c_int, c_void_p)
SendInitData    = CFUNCTYPE(c_int, c_void_p, c_int, c_void_p)
BGThreadRunning = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


# ==== Session ================================================================

# The library holds one circuit for its whole process, so a process runs
# exactly one session.

class Session:
    def __init__(self, log_file, library=LIBRARY):
        self.log = open(log_file, "w")
        self.lines = []
        self.exit_status = None
        self.callbacks = (SendChar(self._print), SendStat(self._status),
                          ControlledExit(self._exit), SendData(0), SendInitData(0),
                          BGThreadRunning(0))
        try:
            self.library = ctypes.CDLL(library)
        except OSError as problem:
            raise SessionError(f"cannot load {library}: {problem}") from problem
        self.library.ngSpice_Init.argtypes = [SendChar, SendStat, ControlledExit, SendData,
                                              SendInitData, BGThreadRunning, c_void_p]
        self.library.ngSpice_Command.argtypes = [c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [c_char_p]
        self.library.ngGet_Vec_Info.restype = POINTER(VectorInfo)
        if self.library.ngSpice_Init(*self.callbacks, None) != 0:
            raise SessionError("ngSpice_Init failed")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exit_status = status
        return 0

    # ==== Commands ===========================================================

    def command(self, text):
        if self.exit_status is not None:
            raise SessionError(f"ngspice has quit with status {self.exit_status}")
        first = len(self.lines)
        self.log.write(f"## {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        output = [re.sub(r"^(stdout|stderr) ?", "", line) for line in self.lines[first:]]
        problems = [line.strip() for line in output if PROBLEM.search(line)]
        if status != 0 or problems or self.exit_status is not None:
            detail = "; ".join(problems[:3]) or f"status {status}"
            raise SessionError(f"'{text}': {detail}")
        return output

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.real or pointer.contents.length < 1:
            raise SessionError(f"no vector {name}")
        info = pointer.contents
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()

    def close(self):
        self.log.close()


def start(folder, deck):
    folder = Path(folder)
    deck_file = folder / "deck.sp"
    deck_file.write_text(deck)
    session = Session(folder / "session.log")
    session.command("set num_threads=1")
    session.command(f"source {deck_file}")
    return session
