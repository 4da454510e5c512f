Trim polynomial generator: the package shadowed by model.py
===========================================================

Run as python3 model/trim_fit.py, the generator failed to import model.trim: Python puts the script's folder first on the path, where model/model.py is a plain module, and a plain module wins over the model folder, which is a namespace package. The generator is now run as python3 -m model.trim_fit from the repository's root (make trim-fit).
