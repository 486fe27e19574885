from .low import peak
