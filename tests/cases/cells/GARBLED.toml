[cell
class = "core"
