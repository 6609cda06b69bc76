"""Post script of the power bench: supply power of the whole row."""

from .metrics import supply_power_uw
from .report import reading, run
from .waveform import column


def measure():
    with reading("power.dat") as table:
        time = column(table, "time")
        supplies = [(column(table, "vdd"), column(table, "ivdd")),
                    (column(table, "vddd"), column(table, "ivddd"))]
        power = supply_power_uw(time, supplies, (time[0] + time[-1]) / 2, time[-1])
    return [("supply_uw", power)]


def main():
    run("power", measure)


if __name__ == "__main__":
    main()
