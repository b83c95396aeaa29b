# xschem/gen: generators of the cell sheets

Some sheets in `xschem/` are written by these scripts. The scripts are the
source: to change a size, a net, a port or a note, edit the script and rerun
it. Do not edit the sheet. Each generated sheet's header note ends with
"Written by xschem/gen/NAME.py". Each generated symbol carries the same line
under its box as a `hide=instance` text, which shows only while the symbol
itself is open in xschem.

| script      | writes                                                  |
|-------------|---------------------------------------------------------|
| `sheet.py`  | nothing: the shared module (`Sheet`, `symbol`, `banner`) |
| `lvlsh.py`  | `xschem/lvlsh.sch`                                      |
| `colsel.py` | `xschem/colsel.sch`                                     |
| `core.py`   | `xschem/amp.sch`, `amp.sym`, `colsrc.sch`, `colsrc.sym`, `core.sch`, `core.sym` |

The following files are drawn by hand, and no script writes them:
`xschem/lvlsh.sym`, `xschem/colsel.sym` (their supply and select pins sit side
by side on the top edge, which `symbol()` does not draw), and
`xschem/pixel.sch` / `pixel.sym`.

Run the scripts from the project root (they find `xschem/` from their own
location, so any working directory works):

    python3 xschem/gen/lvlsh.py
    python3 xschem/gen/colsel.py
    python3 xschem/gen/core.py

Then rebuild the netlists with `make netlists` (they go to `build/xschem/`).
The scripts give the same output every time they run. If you rerun one without
editing it, `git diff xschem/` stays empty.

Each device is placed with a `lab_pin` on every terminal, at the pin points of
the sg13g2_pr symbols, so the sheets need no wires. The sizing reason is the
text beside each device, and it lives in the script next to that device's
sizes.
