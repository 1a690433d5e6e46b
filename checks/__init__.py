"""The project's own checks, apart from the synthesiser and the sign-off."""
