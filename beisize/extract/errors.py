# Extraction errors
class ExtractError(Exception):
    pass
