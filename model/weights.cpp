// Mesh weights and coupling
#include "model/weights.hpp"

#include <algorithm>
#include <stdexcept>


namespace zebrel::model {

NodeWeights plan_weights(int rows, int columns, int row, int column) {
    if (rows < 1 || columns < 1 || row < 0 || column < 0 || row >= rows || column >= columns) {
        throw std::invalid_argument("no such mesh position");
    }
    if ((rows == 1) != (columns == 1)) {
        throw std::invalid_argument("the weight table covers one node or meshes of two rows and columns or more");
    }
    NodeWeights weights;
    auto set = [](std::array<int, 4>& into, int n, int w, int s, int e) { into = {n, w, s, e}; };
    const bool last_row = row == rows - 1;
    const bool last_column = column == columns - 1;

    if (row == 0 && column == 0) {
        weights.reference = true;
        set(weights.unidirectional, 4, 0, 0, 0);
        set(weights.bidirectional, 4, 0, 0, 0);
    } else if (row == 0) {
        set(weights.unidirectional, 0, 4, 0, 0);
        if (last_column) {
            set(weights.bidirectional, 0, 2, 2, 0);
        } else {
            set(weights.bidirectional, 0, 2, 1, 1);
        }
    } else if (column == 0) {
        set(weights.unidirectional, 4, 0, 0, 0);
        if (last_row) {
            set(weights.bidirectional, 2, 0, 0, 2);
        } else {
            set(weights.bidirectional, 2, 0, 1, 1);
        }
    } else if (last_row && last_column) {
        set(weights.unidirectional, 2, 2, 0, 0);
        set(weights.bidirectional, 2, 2, 0, 0);
    } else if (last_row) {
        set(weights.unidirectional, 2, 2, 0, 0);
        set(weights.bidirectional, 2, 1, 0, 1);
    } else if (last_column) {
        set(weights.unidirectional, 2, 2, 0, 0);
        set(weights.bidirectional, 2, 1, 1, 0);
    } else {
        set(weights.unidirectional, 2, 2, 0, 0);
        set(weights.bidirectional, 1, 1, 1, 1);
    }
    return weights;
}

unsigned weight_code(const std::array<int, 4>& weights) {
    unsigned code = 0;
    for (int channel = 0; channel < 4; ++channel) {
        unsigned field = 0;
        switch (weights[std::size_t(channel)]) {
        case 0: field = 0; break;
        case 1: field = 1; break;
        case 2: field = 2; break;
        case 4: field = 3; break;
        default: throw std::invalid_argument("a channel weight must be 0, 1, 2 or 4");
        }
        code |= field << (2 * channel);
    }
    return code;
}

Eigen::MatrixXd coupling_matrix(int rows, int columns, WeightSet set) {
    const int size = rows * columns;
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Identity(size, size);
    for (int row = 0; row < rows; ++row) {
        for (int column = 0; column < columns; ++column) {
            const NodeWeights weights = plan_weights(rows, columns, row, column);
            if (weights.reference) {
                continue;
            }
            const auto& chosen = set == WeightSet::unidirectional ? weights.unidirectional : weights.bidirectional;
            const int self = row * columns + column;
            const std::array<std::pair<int, int>, 4> steps = {{{-1, 0}, {0, -1}, {1, 0}, {0, 1}}};
            for (int channel = 0; channel < 4; ++channel) {
                const int weight = chosen[std::size_t(channel)];
                if (weight == 0) {
                    continue;
                }
                const int other_row = row + steps[std::size_t(channel)].first;
                const int other_column = column + steps[std::size_t(channel)].second;
                if (other_row < 0 || other_row >= rows || other_column < 0 || other_column >= columns) {
                    throw std::logic_error("a weight points off the mesh");
                }
                matrix(self, other_row * columns + other_column) -= weight / 4.0;
            }
        }
    }
    return matrix;
}

std::vector<std::complex<double>> eigenvalues(const Eigen::MatrixXd& matrix) {
    std::vector<std::complex<double>> values;

    // Read a triangular matrix's diagonal: the unidirectional sets are triangular and defective,
    // and a general solver scatters their eigenvalues by the root of rounding over the chain.
    bool lower = true;
    bool upper = true;
    for (Eigen::Index row = 0; row < matrix.rows(); ++row) {
        for (Eigen::Index column = 0; column < matrix.cols(); ++column) {
            lower = lower && (column <= row || matrix(row, column) == 0.0);
            upper = upper && (column >= row || matrix(row, column) == 0.0);
        }
    }
    if (lower || upper) {
        for (Eigen::Index k = 0; k < matrix.rows(); ++k) {
            values.emplace_back(matrix(k, k), 0.0);
        }
    } else {
        Eigen::EigenSolver<Eigen::MatrixXd> solver(matrix, false);
        if (solver.info() != Eigen::Success) {
            throw std::runtime_error("eigenvalues did not converge");
        }
        values.assign(solver.eigenvalues().data(), solver.eigenvalues().data() + solver.eigenvalues().size());
    }
    std::sort(values.begin(), values.end(), [](const auto& x, const auto& y) {
        return x.real() < y.real() || (x.real() == y.real() && x.imag() < y.imag());
    });
    return values;
}

}  // namespace zebrel::model
