"""Studies behind the row template and the synthesiser's choices."""
