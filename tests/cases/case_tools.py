# ---------------------------------------------------------------------------
# case_tools.py: shared helpers of the case generators
# ---------------------------------------------------------------------------

import shutil


# damaged tables

def replace_field(text, line_number, column, field):
    lines = text.split("\n")
    fields = lines[line_number].split()
    fields[column] = field
    lines[line_number] = "".join(f"{value:>17s} " for value in fields)
    return "\n".join(lines)


def drop_field(text, line_number):
    lines = text.split("\n")
    lines[line_number] = " ".join(lines[line_number].split()[:-1]) + " "
    return "\n".join(lines)


def cut_last_number(text):
    return text[: text.rindex("e")]


# wrdata tables (wr_singlescale, wr_vecnames, numdgt 10)

def wrdata_text(names, *columns):
    lines = ["".join(f" {name:<17s}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .10e} " for value in row))
    return "\n".join(lines) + "\n"


def cut_at_time(text, stop):
    """The table's header and its rows up to time stop (s): a record cut short."""
    lines = text.split("\n")[:-1]
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= stop * (1 + 1e-9)]
    return "\n".join(kept) + "\n"


# writing the cases

def write_files(here, cases):
    """Each case a file: name -> (text or None for no file, expected)."""
    for name, (text, _) in cases.items():
        if text is not None:
            (here / name).write_text(text, encoding="ascii")


def write_folders(here, cases):
    """Each case a folder: name -> ({file: text or None for no file}, expected)."""
    for name, (files, _) in cases.items():
        folder = here / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        for file, text in files.items():
            if text is not None:
                (folder / file).write_text(text, encoding="ascii")
