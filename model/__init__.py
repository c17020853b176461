from model.parameters import ModelError, Parameters, Swing, Tank, load, save

__all__ = ["ModelError", "Parameters", "Swing", "Tank", "load", "save"]
