"""LSB after trim: the search, then the macro's own period at the chosen code."""

from bulwark.benches import search
from bulwark.spice import Session, Setting, macro_deck


def figures():
    setting = Setting()
    code, saturated, table = search.searched(setting, "trim")
    with Session(setting, "trim", macro_deck(setting, "trim")) as session:
        measured = search.frequency(session, "lsb", code, search.LSB_SKIP, search.LSB_PERIODS, table)
    return {"code": code, "saturated": int(saturated), "lsb_ps": search.lsb_ps(measured),
            "table_lsb_ps": search.lsb_ps(table[code]), "untrimmed_lsb_ps": search.lsb_ps(table[16])}
