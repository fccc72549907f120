# ---------------------------------------------------------------------------
# garbling.py: damages wrdata tables for the case generators
# ---------------------------------------------------------------------------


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
