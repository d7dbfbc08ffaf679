"""Groups of joined nodes"""


class Joins:
    """Nodes joined into groups, each group named by one of its members."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        """The name of node's group."""
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, keep, other):
        """Join other's group into keep's, which keeps its name."""
        kept, joined = self.find(keep), self.find(other)
        if kept != joined:
            self.parent[joined] = kept
