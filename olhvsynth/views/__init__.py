"""Views of a built cell for the tools that use the library."""
