# Design failures

Each entry gives what failed, the figure that showed it, the cause and the fix. Figures are from
schematic runs unless an entry says otherwise.

