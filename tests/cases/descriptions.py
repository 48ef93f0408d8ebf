"""Reading of the planted-case descriptions and the commands that every case generator shares."""

import os

import klayout.db as db


def read_description(folder, name):
    """The commands of FOLDER/NAME.txt as (place, words) pairs, comments and blank lines dropped."""
    path = os.path.join(folder, name + ".txt")
    with open(path) as handle:
        lines = []
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if words:
                lines.append((f"{path}:{number}", words))
    return lines


def write_case(folder, name, output, build, dbu, special=None):
    """Writes the case NAME into OUTPUT; BUILD(layout, cells, name) draws an ordinary GDS case.

    A description that starts with `text`, `truncate` or `cell`, or with a command of SPECIAL
    (a dict of command to writer(name, output, lines)), writes that file instead.
    """
    target = os.path.join(output, name + ".gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    lines = read_description(folder, name)
    command = lines[0][1][0]
    if command == "text":
        with open(target, "w") as handle:
            handle.write("this is not a GDS stream\n")
        return target
    if command == "truncate":
        words = lines[0][1]
        source_name = os.path.normpath(os.path.join(os.path.dirname(name), words[1]))
        source = write_case(folder, source_name, output, build, dbu, special)
        with open(source, "rb") as handle:
            data = handle.read()
        with open(target, "wb") as handle:
            handle.write(data[:int(words[2])])
        return target
    if command == "cell":
        target = os.path.join(output, name + ".tcl")
        with open(target, "w") as handle:
            handle.write("set cells {\n")
            for _, words in lines:
                handle.write(f"    {words[1]} {{{' '.join(words[2:])}}}\n")
            handle.write("}\n")
        return target
    if special and command in special:
        return special[command](name, output, lines)
    layout = db.Layout()
    layout.dbu = dbu
    if command != "empty":
        build(layout, {}, name)
    layout.write(target)
    return target


def write_all(folder, output, build, dbu, special=None):
    """Writes every description below FOLDER into OUTPUT, keeping subfolders."""
    names = []
    for where, _, files in os.walk(folder):
        for file in files:
            if file.endswith(".txt"):
                names.append(os.path.relpath(os.path.join(where, file[:-4]), folder))
    for name in sorted(names):
        print(write_case(folder, name, output, build, dbu, special))
    print(f"{len(names)} cases written to {output}")
