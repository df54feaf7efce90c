def figures(main, capsys, *argv):
    """Exit status of a measurement's main and the 'name = value' figures that it printed."""
    status = main([str(arg) for arg in argv])
    lines = capsys.readouterr().out.split("\n")
    return status, {name: float(value) for name, value in (line.split(" = ") for line in lines if line)}
